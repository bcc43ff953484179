# Headroom of the ib_ota sink at ss_cold

The offset work on the transconductor (see core-offset.md) changed the diode that receives ib_ota to regular-Vt units of W/L 8/8. Its gate-source drop at ss_cold puts the ib_ota pin at 0.35 V, where it was 0.81 V with the low-Vt diode, so the bias block's cascoded sink (xo1c and xo2c over xo1 and xo2) keeps less than 0.1 V across its cascode.

The current is unchanged at every corner (0.725 uA a unit at ss_cold either way), because the sink's mirror device still sits in saturation, but the margin is small. It is not fixed yet. The cure is a receiving diode with a smaller drop (low-Vt, or wider at the same area) once the offset contributors of the ib mirror are known, or a sink whose cascode gate is taken from a lower reference than vcmo.

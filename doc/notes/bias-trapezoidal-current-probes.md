# Trapezoidal ringing on the current probes

In the first run of the bias_startup testbench, the powered-down copy of the bias settled to ib_ota = 2.18 uA and drifted for the whole window, so it reported 40 us. The other copy showed 2.00 uA with identical node voltages. The difference was trapezoidal ringing in the current of the zero-volt probes in series with the diode loads, not a circuit effect. The testbench now uses `.option method=gear`, and both copies then give 2.00 uA and settle in under 0.5 us. Other benches that read branch currents through such probes can show the same error.

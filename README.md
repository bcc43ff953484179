# Monitor ADC

A duty-cycled 10-bit first-order incremental ADC with a continuous-time gm-C integrator, for the diagnostics monitor of an optical transceiver in SKY130. It reads laser bias, received power, temperature and supply from a ±200 mV differential input at 0.4 V common mode against a 200 mV reference, with a resolution of 6 to 12 bits set by pin n, and it wakes from power-down ready to convert in 10 us. A Krummenacher linearized PMOS-input transconductor drives two grounded MIM capacitors. Each 1 us period integrates the input in its first half and the reference in its second half, with the reference sign chosen by the comparison made one clock before the input window ends, so one reference and a set of inversion switches serve both signs. After 2^n periods the code is the number of positive decisions less one if the residue is negative.

The analog blocks are hand-written SPICE on sky130_fd_pr, and the conversion controller is SystemVerilog that runs inside ngspice through d_cosim and Icarus. This is a first cut. Every block is on transistors and the whole converter converts at every corner, but the core is not drawn yet, and the model, the logic bench and the flow are still to come (see signoff/pending).

```
  vinp vinn refp refn vcm                          enable start n[3:0] test clk rst_n
    |    |    |    |   |                                        |
 +--v----v----v----v---v---+ otap/otan +-------------------+    |
 | mux: input, reference   |---------->| core: OTA + CMFB  |    |
 | direct / crossed, zero, |           | + 2 x 2 pF MIM    |    |
 | integrator reset switch |<----------| intp / intn       |    |
 +------------^------------+ intp/intn +---------+---------+    |
              | sel_in sel_refd sel_refx         | intp/intn    |
              | sel_zero int_reset     +---------v---------+    |
 +------------+---------------------+  | comparator:       |    |
 | controller (SystemVerilog, Icarus |<-| preamp + latch    |    |
 | in ngspice via d_cosim)           |  +---------^---------+    |
 | code[11:0] ready busy done sdo    |   strobe   |              |
 +------------+---------------------+-------------+--------------+
              | pd
 +------------v---------------------+
 | bias: beta multiplier, start-up,  |--> ib_ota, ib_cmfb, ib_comp, vcmo
 | power-down, output mirrors        |
 +-----------------------------------+
```

## Results

Figures from the last whole run, `signoff run signoff/adc.toml` (the run that `make test` and CI make), at the three corners of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). Every figure is from the schematic with estimated wire loads. None is extracted or from the model yet.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | State |
|---|---|---|---|---|---|---|
| Wake-up to bias within 2 % and common mode within 5 mV | at most 10 us | 3.13 | 5.63 | 3.90 | schematic | met on the schematic, open until the core is drawn and extracted |
| Power-down current of the analog blocks | at most 1 uA at ff_hot | | | 0.122 | schematic | met |
| Active current | at most 80 uA at tt | 31.3 | | | schematic | met |
| Conversion at n=6, seven inputs, worst error | at most 1 LSB | 0 | 1 | 0 | schematic | met |
| Conversion at n=6 at typical (conversion_typical) | at most 1 LSB | 0 | | | schematic | met |
| Test-mode shorted input against the code predicted from Vnull, three seeds | at most 1 LSB | 0, 0, 0 | | | schematic | met |
| CMFB phase margin | at least 50 deg | 77.7 | 82.1 | 72.8 | schematic | met on the schematic, open until the core is drawn and extracted |
| Bias start-up, supply ramp and power-down release | at most 10 us | 0.42 | 0.55 | 0.36 | schematic | met |
| INL at n=10 | at most 3 LSB | | | | model | not built (model bench) |
| INL at n=10, stretch | at most 1.5 LSB | | | | model | not built |
| Transition noise at n=10, stretch | at most 0.5 LSB rms | | | | .noise estimate | not built |
| Model against transistors at n=6 | at most 1 LSB | | | | model | not built |
| Controller bench and reset test | 0 failures, 0 unknowns | | | | Icarus | not built |
| Controller through OpenROAD: violations, setup and hold slack | 0, at least 0 ns | | | | flow | not built |

At ss_cold the errors of 1 LSB sit at inputs close to a code edge: 0 mV lies exactly on the edge between 31 and 32, and ±180 mV lie 0.2 LSB from an edge, where the Gm compression of 0.58 % moves the code. The three seeds of the test-mode row had null inputs of +3.8, -2.4 and +16.6 mV and gave the predicted codes 30, 32 and 26. The peak integrator state stays under 391 mV (limit 500 mV), and none of the 1,252 comparator decisions checked in the conversions went against the sign of the state. The reset leaves under 1 uV one period after a conversion at every corner. The planted bias fault (tests/faults/bias_no_startup.patch) is caught by bias_startup. The run took 7 minutes on eight cores.

![Codes and errors at n = 6 at the three corners](doc/plots/transfer_n6.png)

Block figures (K, Gm, linearity, Rout·C, switch Ron, comparator speed, bias settling) are in the [datasheet](doc/datasheet.md), each from its own testbench.

## Getting started

The machine needs ngspice (45, with d_cosim and the Icarus shim), Icarus Verilog, Python 3 with pip, the SKY130 kit under `PDK_ROOT` (sky130A), and `signoff`, the project's sign-off command. `make setup` checks that these are on the path and installs the Python packages (numpy, pytest). Both commands below run it first.

| Command | What it does |
|---|---|
| `make conversion` | Builds the controller and converts the seven inputs of the conversion row at tt on the whole converter (`signoff sim`), printing each code and its error |
| `make test` | Builds the controller and the gm/ID tables, runs `signoff run signoff/adc.toml` whole, then the project's own tests with pytest, then prints signoff/pending. CI (`.ci/run`) calls this |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which is where this first cut stands.

Other targets: `make tables` (gm/ID and delay tables in build/sizing), `make back-to-back` (two conversions with enable held high, see doc/notes/back-to-back.md), `make mismatch` (the conversion at n=6 at -180, 0 and +180 mV and the raw offset over 30 mismatch seeds at tt, recorded in doc/notes/mismatch-record.md, with SEEDS and CORES to change the count and the cores), `make crossings` (each block's testbench at the crossings of the specification's ranges that the three corners leave out, configured in benches/crossings.toml and recorded in doc/notes/crossings-record.md), `make plots` (the datasheet plots from the last run), and `signoff sim signoff/adc.toml BENCH --corner tt` for one testbench at one corner while designing (core_dc, cmfb, mux_dc, comparator_tran, bias_startup, power, conversion, test_short).

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | One block a file: core (ota, cmfb), mux, comparator, bias, and the top level adc |
| rtl/ | controller.sv and the d_cosim wrapper |
| benches/ | ngspice testbenches, the controller bridges and the test-mode command bench |
| sizing/ | gm/ID and delay tables from ngspice sweeps |
| signoff/ | adc.toml, the locked limits adc.limits.toml, and pending |
| tests/ | pytest for the project's own measurements, ideal stand-in cells in tests/cases/, the planted fault in tests/faults/ |
| doc/ | datasheet, design review, design notes and plots |

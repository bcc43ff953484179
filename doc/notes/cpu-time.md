# CPU time of one conversion

One n=6 conversion of the whole converter (76 us of transient with the controller in Icarus) took 63 s of wall time on one core at ss_cold (vin = +180 mV, `signoff sim signoff/adc.toml conversion --corner ss_cold --at vin_mv=180`, 194 MB), and about 64 s at tt. That is inside the two minutes that a conversion may take, with room for the 65 decision checks that the deck measures after the run.

The seven inputs of the conversion row at one corner run in parallel and took 75 to 86 s of wall time on eight cores.

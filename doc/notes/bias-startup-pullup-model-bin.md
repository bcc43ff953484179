# Start-up pull-up hit a rejected model bin

The first start-up pull-up was two pfet_01v8 of W/L 0.42/20 in series. At ss_cold the operating point failed because ngspice rejected that model bin (BSIM4 fatal error, negative pclm), while tt and ff_hot ran. The ss bin that covers W = 0.42 um at this length has a bad parameter set. The width was raised to 0.5 um, which falls in a valid bin at every corner and gives 0.2 to 0.5 uA with vcmo low.

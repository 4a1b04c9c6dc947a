* Settling bench stand-in

* Code line of (code + 20) mV from the bit drives
rload0 code0 0 1meg
rload1 code1 0 1meg
rload2 code2 0 1meg
rload3 code3 0 1meg
rload4 code4 0 1meg
rload5 code5 0 1meg
rload6 code6 0 1meg
rload7 code7 0 1meg
bcode code 0 v = pedestal_mv * 1m + 1m * (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)
+ + 16 * v(code4) + 32 * v(code5) + 64 * v(code6) + 128 * v(code7)) / vdd
rsense sense 0 1
vground grow_64 0 10m

* Pixel as one lag, through rise ohms on 1 nF when the code is above it and fall ohms below
.subckt lag code
bsettle code src i = (v(code) - v(src)) / (v(code) > v(src) ? rise : fall)
csettle src 0 1n
.ends lag
xfar code lag

* Inject drive and a charge of 10 fC a volt of source while inject is high
vinject inject_drive 0 0
rinject inject_drive inject 1k
rinject_load inject 0 1meg
bcharge charge_far 0 v = -10 * v(inject) / vdd * v(xfar.src)

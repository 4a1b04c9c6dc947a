# Aboline

Aboline is an 8-bit test-charge injector for the pixel front ends of a photon-counting X-ray chip, designed at
transistor level on SKY130. It injects a known charge into every pixel of a 64-pixel row, from 0.20 fC at
code 0 to about 5.1 fC at code 255 in steps of 0.02 fC. The far pixel of the row gets the same full-scale
charge as the near pixel within 0.5%, although the row ground rises about 40 mV along the row. Each pixel's
amplifier references its current to its own ground (Kelvin compensation), where an injector that returns its
current on the row ground loses 12.8% at the far end.

```
 edge of the row                                  each of 64 pixels
 +--------------------------------+              +------------------------------------------+
 | code[7:0] -> code_decoder      |   code ------|-> dda  (code - src) + (gsense - sense)    |
 |   255 unary cells (dac_array)  |   sense -----|->  |                                     |
 |   reference (1 uA, hg, ped)    |   vbamp -----|->  v                                     |
 |   code_resistor  code -> sense |              |   pass_stage: NMOS + 29 kOhm to ground   |
 +--------------------------------+              |    |                    gsense = ground  |
                                     inject -----|-> pulser: steer into 50 kOhm load or dummy |
                                                 |      inj --||-- q (10 fF) -> front end    |
                                                 +------------------------------------------+
```

The edge DAC sets a code voltage of (code + 10) x 1.13 mV across one unit of poly resistor, referred to a
sense line that carries no current. In each pixel a differential difference amplifier forces the same voltage
across a 13-unit degeneration resistor from the pass device's source to the pixel's own ground. The inject
signal steers that current from a matched dummy into a 22-unit load, and the load's step reaches the front end
through a 10 fF MIM capacitor. Ratios of one poly unit set the charge, so the edge code resistor, the
degeneration and the load track each other over process and temperature.

## Quick start

```
make row      # set up, build the netlists from source, run the whole row at typical
make test     # the project's tests
```

`make row` prints the near and far full-scale charges and their error, with and without compensation. Set
`CORNER=slow_cold` or `CORNER=fast_hot` for the other corners. The tools come with the machine: ngspice,
Yosys, Icarus Verilog, OpenROAD with its flow scripts, the SKY130 kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over the corners and
mismatch samples. `make signoff` (or `signoff run signoff/aboline.toml`) runs it whole. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
with its reason and best figure.

## Results

# Aboline test-charge injector

Aboline injects a known test charge into the pixel front ends of a photon-counting X-ray chip. One edge DAC
serves a row of 64 pixels, and each pixel's core steps a 10 fF capacitor into its front end. An 8-bit code sets
the charge from 0.20 fC at code 0 to about 5.3 fC at code 255 in steps of about 0.02 fC. The far pixel of
the row gets the same full-scale charge as the near pixel within 0.5%, although the row ground rises about
40 mV along the row, because each pixel references its current to its own ground (Kelvin compensation). The
IP is designed at transistor level on SKY130.

## Block diagram

```
 edge of the row                                      each of 64 pixels (pixel, the drawn core)
 +-----------------------------------+               +---------------------------------------------+
 | code register  clock, load,       |   code -------|-> dda: out rises with                       |
 |   code_in, high_gain_in, busy     |   sense ------|->   (code - src) + (gsense - sense)         |
 |        | code[7:0]   | high_gain  |   vbamp ------|->   |                                       |
 |        v             v            |               |     v                                       |
 | code_decoder ->  dac_array        |               | pass_stage: NMOS, 29 kOhm from src to ground |
 |  255 unary cells, 0.5 uA each     |               |     | d                 gsense = own ground   |
 | reference: 1 uA in, gain select,  |   inject -----|-> pulser: steer into 50 kOhm load or dummy  |
 |   pedestal of 10 units            |   mask -------|->   inj --||-- q (10 fF) --> front end      |
 | code_resistor, code -> sense      |               +---------------------------------------------+
 +-----------------------------------+
```

The edge DAC drives (code + 10) unit currents into one unit of poly resistor, so the code voltage is
(code + 10) x 1.13 mV at high gain. The voltage is referred to a sense line that leaves from the resistor's
ground terminal and carries no current. In every pixel a differential difference amplifier (DDA) forces the
same voltage across a 13-unit degeneration resistor from the pass device's source to the pixel's own ground.
The inject signal steers that current from a matched dummy into a 22-unit load, and the load's step reaches
the front end through the 10 fF MIM capacitor. Because the edge resistor, the degeneration and the load are
drawn from one poly unit, their ratio sets the charge over process and temperature.

## Transfer function

| Quantity | High gain | Low gain |
|---|---|---|
| Unit current | 0.5 uA | 0.25 uA |
| Code voltage | (code + 10) x 1.13 mV | (code + 20) x 0.565 mV |
| Charge | (code + 10) x Q_LSB | (code + 20) x Q_LSB / 2 |
| Q_LSB (design, schematic) | 0.0195 fC | 0.00975 fC |
| Full-scale charge at code 255 | 5.17 fC (design), 5.34 fC extracted at tt | about half |

The pedestal of ten high-gain units is kept in both gains, so that every pixel stays clear of its amplifier's
offset at code 0. The extracted core adds 0.57 fF of wiring from `inj` to `q` beside the 10 fF capacitor,
which raises every charge by about 5.7% over the schematic.

## Pins

### pixel

| Pin | Direction | Function | Range |
|---|---|---|---|
| vdd | supply | local row supply | 1.62 to 1.98 V at the edge, less the row drop (up to 42 mV) |
| ground | supply | local row ground, which returns the pixel's current | rises up to 42 mV at the far pixel |
| gsense | input | ground sense, tied to the pixel's own ground where the degeneration current returns | carries no current |
| code | input | code voltage from the edge | 11 to 300 mV above `sense` at tt, up to 340 mV with resistors high |
| sense | input | sense line from the edge | carries no current |
| vbamp | input | amplifier bias, a gate voltage from the edge reference | set by the edge |
| inject | input | inject strobe, shared by the row; a rising edge injects | 0 to vdd, about 1 ns edges, through at most 1 kOhm |
| mask | input | high keeps the pixel from injecting | 0 to the local vdd, changed only while inject is low |
| q | output | bottom of the 10 fF injection capacitor, to the front-end input | held near the front end's virtual ground |

### edge

| Pin | Direction | Function | Range |
|---|---|---|---|
| vdd | supply | edge supply | 1.62 to 1.98 V |
| ground | supply | edge ground, where the row ground begins | |
| iref | input | reference current into an NMOS diode | 1 uA |
| hg | input | gain select, high for high gain, from the code register's `high_gain` | 0 or vdd, changed only at code 0 |
| code0 to code7 | input | binary code, from the code register's `code` | 0 or vdd, through at most 1 kOhm |
| code | output | code voltage to the row | as the pixel's `code` |
| sense | output | sense line, from the resistor side of the ground strap | |
| vbamp | output | amplifier bias to the row | |

### Code register

| Pin | Direction | Function |
|---|---|---|
| clock | input | 20 MHz clock |
| reset_n | input | asynchronous reset, low active, released on the second clock edge |
| load | input | takes `code_in` and `high_gain_in` as the new target at a rising edge |
| code_in[7:0] | input | target code |
| high_gain_in | input | target gain, high for high gain |
| code[7:0] | output | present code, to the edge's code0 to code7 |
| high_gain | output | present gain select, to the edge's `hg` |
| busy | output | high until the code and gain have reached the target |

After reset the code is 0 at high gain.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Reference current | 1 uA into `iref` |
| Row | 64 pixels at a 100 um pitch, at most 1.5 Ohm per pixel on each of supply and ground |
| Front end | a charge amplifier at `q` (the benches use one with 100 fF of detector capacitance at its input) |
| Inject strobe | 0 to vdd through at most 1 kOhm with about 1 ns edges; the front end settles within 1 us |
| Code clock | 20 MHz |

## Changing code, gain and mask

The load and dummy of every pixel return to the local row supply, whose drop follows the code. A code change
therefore moves every pixel's supply, and the far pixels' most, and that step reaches `q` through the
injection capacitor whether the pixel is masked or not. You change the code only through the code register,
which moves the code one LSB a clock. Each step then puts at most 0.02 LSB into a far front end, where a direct
jump from code 0 to 255 puts in about 11 LSB at tt.

- Load a new code with `load` high for one clock. A new load replaces the target, even while the code moves.
- Wait until `busy` is low, then 5 us more before the next inject edge. The far pixel settles with a time
  constant near 1 us.
- Load a new gain with the same `load`. The register steps the code down to 0, changes the gain select there,
  and steps up to the target, because the gain select switches the unit current of every cell at once.
- Change `mask` only while `inject` is low. A masked pixel parks its current in the dummy and injects at most
  0.25 LSB at full scale.

## Results

RESULTS_TABLE

## Plots

The plots are drawn by `make datasheet-plots` (`scripts/datasheet_plots.py`) from the spec folder of the
sign-off run that gave the results above, and the line under each plot names its runs and corners.

![Far-pixel charge, INL and DNL against code](charge_vs_code.png)

The far pixel's charge against code at slow_cold and fast_hot, from the `inl` bench (one mismatch sample of
each corner's run). The bench measures the far pixel's degeneration voltage at each code, and the plot scales
it to charge by the model's charge gain at the same corner. INL and DNL are taken against the least-squares
line through all 256 codes. Note that ngspice's default tolerance adds up to about 0.3 LSB of noise from code
to code at high codes, so the INL figures overstate the circuit's own.

![Spread of one-pixel full-scale charge](fs_charge_spread.png)

The full-scale charge of one pixel over the 30 mismatch samples of the `pixel` bench at tt.

![Near-to-far error against pixel position](near_far_position.png)

The error of each pixel's full-scale charge against the near pixel's, from the model at every corner, with
the near and far pixels of the transistor `row` bench.

![Far-pixel full-scale charge against supply](charge_vs_supply.png)

The far pixel's full-scale charge against the supply, from the model's supply sweep at every corner, with the
transistor `row` bench at each corner's own supply.

![Noise density at the injection node](inj_noise_density.png)

The noise density at `inj` at code 16 with the current parked and steered, from the `noise` bench
(`.noise`) at every corner.

## Layout

The pixel core (`dda`, `pass_stage` and `pulser` with both capacitors) is drawn as one cell by
`layout/pixel.tcl`, which `make layout` runs in Magic. It measures 52.15 um by 46.12 um, 2,440 um2. Each
input pair is common-centroid over two rows, the tail mirrors sit side by side, the load and dummy strings are
interleaved, and every resistor is the same 0.69 um wide poly unit as the edge code resistor. The compensation
capacitor sits over the amplifier, and the injection capacitor sits at the far end of the steering row, away
from the inject line and the steering logic. The extraction shows no capacitance from the inject nets to `q`.
The nets `src`, `gate`, `d` and `inj` are labelled, so benches probe them on the extraction as on the
schematic.

![Drawn pixel core, 52.15 um by 46.12 um](pixel_layout.png)

## Files

| Path | Content |
|---|---|
| `cells/*.spice` | the blocks, one a file; `cells/edge.spice` is the edge top and `cells/pixel.spice` the pixel level |
| `cells/code_decoder.spice`, `cells/dac_array.spice` | generated by `scripts/write_decoder.py` and `scripts/gen_dac_array.py` |
| `rtl/*.sv` | code register, decoder and logic top |
| `layout/pixel.tcl` | the Magic script that draws the pixel core (`make layout`) |
| `model/aboline_model.py` | the charge model |
| `signoff/*.toml` | the sign-off configurations |

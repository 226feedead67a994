# framebias

framebias is a two-range, duty-cycled bias current generator for a biopotential front end on IHP SG13G2. It sources four equal currents of 5 uA (RANGE high) or 0.5 uA (RANGE low) and parks every gate at its rail when PD is high, so the front end can sleep between samples. Its main figure is wake-up: after PD falls, every output is within 1% of its final value in 2 us in the 5 uA range and in 10 us in the 0.5 uA range. All devices are sg13_lv, on a 1.08 to 1.32 V supply over -20 to 85 C, with a 0.6 V reference from the front end. It is delivered as one drawn macro of 313.1 x 238.2 um with its 21 pins on Metal4 at the bottom edge and a LEF abstract.

A two-stage Miller OTA forces VREF across an rhigh resistor of 120 kOhm or 1.2 MOhm. Its second stage is the reference unit of a cascoded PMOS array whose other four units are the outputs. The Miller capacitor is switched with the range (1.65 pF in the 0.5 uA range, 2.0 pF in the 5 uA range), so that the closed-loop Q stays between 0.5 and 0.707 in both ranges, and a 34 kOhm rhigh nulling resistor in series with it moves the Miller zero into the left half plane. A 1 pF MIM capacitor from gp to VDD lets the Miller capacitance stay large enough for phase margin in the 0.5 uA range at the Q that the range needs. The OTA tail is a copy of a small tap on the array gate, so the ratio g_md/g_mo holds over the corners. A limiter in series with the tail, biased from the comparator's rhigh-defined leg, caps the tail at about 5 times that leg, which removes a second DC state with the OTA pair in triode.

The wake is driven by a boost into the OTA bias. It is a current regulator rather than a fixed current: a second tap on gp senses the output current, and while the boost is enabled a PMOS source feeds nb twenty times the amount by which that sensed current falls short of a target. The target is a copy of VREF over an rhigh leg, held there by a small NMOS pair, so it scales with the outputs and not with the supply. The outputs therefore stop near 1.5 times their final value, however strong the boost. A comparator on vsense enables the boost. It has hysteresis from a degeneration resistor that is shorted while the boost runs, so the boost ends at about 0.9 VREF and fires again only below 0.4 to 0.6 VREF, which no awake supply step reaches. There is no latch, so a late VREF, a slow supply ramp or PD released before VREF still starts the loop. While the boost runs, a second limiter finger lifts the tail limit to 20 times the comparator leg, so the limiter does not slow the wake. A second bypass shorts units 2 to 10 of the VREF filter while the boost runs, so a late VREF reaches the OTA through one unit, and the full filter returns at the trip. An NMOS clamp with its gate on the comparator leg holds dref near 0 V while gp falls at release, where the Miller bank would otherwise pull it below ground.

```
                             VDD
        +---------------------+--------------------------------+
        | fb_array   reference unit  IOUT1  IOUT2  IOUT3  IOUT4 |----> IOUT1..4
        +-----gp--------pc---------dref-------------------------+
              |  ^       ^          |
 VREF --> Rf/Cf  |       |          v
        fb_ota --+       |       fb_rset   ten 120 kOhm rhigh units,
  NMOS pair, PMOS load,  |  <--  vsense    Kelvin sense switches,
  tail from nb, Miller   |                 bypass in the 5 uA range,
  bank switched by RANGE |                 return rret to VSS
  with a nulling R       |
              ^ nb       | pc
        fb_bias   tap on gp, nb diode, pc replica, current-regulated boost and its comparator
        fb_pd     PD and RANGE inverters, park switches
```

## Macro

![framebias macro](doc/framebias_layout.png)

The macro is drawn by layout/framebias.tcl from the three drawn blocks: fb_core (OTA, mirror array and set resistor, 168.1 x 238.2 um) on the right, and fb_bias (116.5 x 139.3 um) with fb_pd (34.3 x 22.5 um) above it on the left, both mirrored. Each block brings its ports on Metal3 lanes in its margin, and the margins face one vertical channel between the blocks. There every net has one Metal4 track, and short Metal5 stubs reach its lanes. The loop is closed there (vfb on vsense) and the set resistor's return rret joins VSS. The macro's pins are the bottom ends of their tracks, and Magic writes its LEF (build/layout/framebias.lef) from the same run.

| Pin | Direction | Description | Pin on the bottom edge (um from the left edge) |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | 135.18, 138.38 |
| VREF | input | 0.6 V reference, gate and filter load only | 140.78 |
| PD | input | power-down, active high, CMOS level | 127.98 |
| RANGE | input | 1 selects 5 uA, 0 selects 0.5 uA | 128.78 |
| IOUT1 to IOUT4 | output | sourced current, compliance 0.2 to 0.7 V | 127.18, 126.38, 125.58, 124.78 |
| TRIMH0 to TRIMH5 | input | 5 uA range trim code, two's complement with TRIMH5 the sign, static CMOS | 123.98, 123.18, 122.38, 121.58, 120.78, 119.98 |
| TRIML0 to TRIML5 | input | 0.5 uA range trim code, the same form | 119.18, 118.38, 117.58, 116.78, 115.98, 115.18 |

Every pin is a Metal4 track 0.2 um wide. `signoff run signoff/framebias_macro.toml` judges the macro extracted whole, with the wiring between its blocks: DRC clean, LVS matched, the LEF true of the layout, and every output within 1% of final 1.078, 1.636 and 0.769 us after PD falls in the 5 uA range at tt, ss_cold and ff_hot (row macro_wake_high, limit 2 us, clean-clone CI run). It ends in SIGNOFF PASS. The bench ties every trim pin low. The macro carries 3,626 fF of extracted wiring. The top level adds 10 to 32 fF to each net between the blocks, for example gp 124 fF in all against 101 fF inside the blocks.

## Trim

Each range's set resistance has its own six-bit trim code, TRIMH0 to TRIMH5 for 5 uA and TRIML0 to TRIML5 for 0.5 uA, in two's complement. The offset code u = code + 32 is the code with its sign bit inverted, and segment k of the range's trim string is in the current's path when bit k of u is set. Code 0 leaves only the top segment in, so a cleared register or pins tied to VSS give the design value, and every locked bench ties the twelve pins to VSS. Each step is about 1.2% of the design current, and codes -32 and 31 give about 0.61 and 1.38 times the design resistance. The top segment is 0.4 LSB short, which holds the steps at the least-resistance end under 2.1%, and the step from code -1 to 0 is then 0.6 LSB.

| Range | Fixed string | LSB | Segments, LSB first | Switches |
|---|---|---|---|---|
| 5 uA | one 49.22 um unit (XR1) | 1485 ohm | 3.91 um pieces (four, two and one in parallel), 7.93, 15.96 and 31.64 um | NMOS W 48u at the grounded end, one across each segment |
| 0.5 uA | ten 49.22 um units | 14.85 kOhm | 9.98, 20.06, 40.23 um, one, two and four 80 um units | NMOS W 6u, between the upper units and tap1 |

All segments are rhigh w 1 um like the string. The 5 uA trim is shorted in the 0.5 uA range by a W 6u switch, so equal codes keep the ratio at 10. The 0.5 uA trim lies between the upper units and tap1, where the 5 uA range's bypass from dref to tap1 leaves it out, so it needs no switch of its own. A wide switch there had leaked 58 nA at 85 C (doc/failures.md). Two things follow the active range's code. The VREF filter has a binary MIM bank for each range on vref_f, whose bottom plates go to VSS through a range switch and a bit switch in series, and the boost target's resistor RT has segments for bits 2 to 5 at its grounded end, below which a fixed piece of 1.5 LSB centres the error of the two bits left out. Each switch gate comes from a static CMOS NOR of its bit and its range's disable, a NAND of pd_b and the range select, so a range's switch gates sit at VSS in power-down and while the other range is active. An on gate of a W 48u switch leaks about 17 nA into the string at ff, 85 C, which had put about 100 nA through rret in power-down (doc/failures.md).

The search runs at 27 C with the part awake and the outputs at 0.45 V (benches/trim_search.sp, which includes benches/trim.spice). It sweeps all 64 codes of the 5 uA range and keeps the one whose mean output is nearest 5.00 uA, then sweeps the 0.5 uA codes and keeps the one nearest a tenth of the trimmed 5 uA current. The wake, step, loop and code-change benches at a trimmed code (benches/trim_*.sp) run the same search in their own run and then run at the corner's temperature. The search deck and the step, wake and loop benches at a searched code set `.option rshunt=1e12` and a nodeset on the loop's nodes (gp, nd, nb, pc, nsu, y). An off bottom plate of a trim MIM is held only by its switch's leakage, and without the shunts the operating point could fall into ngspice's transient fallback and hang there. The search reaches -20 and 85 C by temperature sweeps from 27 C rather than by a fresh operating point at each end. framebias/model.py computes the current at every code from the segments in the schematic netlist, and the row model_trim compares it with the transistors' sweep. The datasheet has the curves.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Residual after the 27 C search, 5 uA, against 5.00 uA | -1.5 to 1.5% | -0.68 to 0.12% | ss_cold temp=27; tt temp=27 | met |
| Residual after the 27 C search, 0.5 uA, against a tenth of the trimmed 5 uA | -1.5 to 1.5% | -0.10 to 0.00% | ss_cold temp=27; ss_cold_bcs temp=27 | met |
| Trimmed range ratio | 9.85 to 10.15 | 10.000 to 10.010 | ss_cold_bcs temp=27; ss_cold temp=27 | met |
| Residual, 5 uA, every one of 30 samples at tt | -1.5 to 1.5% | -0.58 to 0.59% | tt temp=27 sample 6 | met |
| Residual, 0.5 uA, every one of 30 samples at tt | -1.5 to 1.5% | -0.63 to 0.59% | tt temp=27 sample 17 | met |
| Trimmed range ratio, every one of 30 samples at tt | 9.85 to 10.15 | 9.941 to 10.064 | tt temp=27 sample 17 | met |
| Least step, 5 uA | at least 0.3% | 0.63% | ff_hot temp=27 | met |
| Largest step, 5 uA | at most 2.1% | 2.00% | ff_hot temp=27 | met |
| Least step, 0.5 uA | at least 0.3% | 0.63% | ss_cold temp=27 | met |
| Largest step, 0.5 uA | at most 2.1% | 1.99% | tt temp=27 | met |
| Resistance at code -32 over the design value, 5 uA | at most 0.77 | 0.609 | ff_hot_lowvdd temp=27 | met |
| Resistance at code 31 over the design value, 5 uA | at least 1.38 | 1.382 | ss_cold temp=27 | met |
| Resistance at code -32 over the design value, 0.5 uA | at most 0.77 | 0.609 | ff_hot_lowvdd temp=27 | met |
| Resistance at code 31 over the design value, 0.5 uA | at least 1.38 | 1.384 | ff_hot temp=27 | met |
| Range ratio, both codes at -32 | 9.85 to 10.15 | 9.993 to 10.004 | ss_cold_bcs temp=27; ff_hot temp=27 | met |
| Range ratio, both codes at 31 | 9.85 to 10.15 | 9.999 to 10.018 | ss_cold_bcs temp=27; ss_cold temp=27 | met |
| Switches in the path at code -32, share of R, 5 uA | at most 0.3% | 0.215% | ss_cold_bcs temp=27 | met |
| Switches in the path at code -32, share of R, 0.5 uA | at most 0.3% | 0.228% | ss_cold_bcs temp=27 | met |
| Change of that share from 27 C to -20 or 85 C, 5 uA | at most 0.2% | 0.046% | ss_cold_bcs temp=27 | met |
| Change of that share from 27 C to -20 or 85 C, 0.5 uA | at most 0.2% | 0.046% | ss_cold_bcs temp=27 | met |
| Model of current against code, 5 uA | at most 1% | 0.18% | ff_hot temp=27 | met |
| Model of current against code, 0.5 uA | at most 1% | 0.12% | ff_hot temp=27 | met |
| Trimmed current at -20 C, 5 uA | printed | 4.463 to 4.498 uA | ss_cold temp=27; tt temp=27 | met |
| Trimmed current at 85 C, 5 uA | printed | 5.684 to 5.736 uA | ss_cold temp=27; tt temp=27 | met |
| Wake-up at the searched code, 5 uA, 1.08 and 1.32 V | at most 2 us | 1.62 us | ss_cold vdd=1.08 | met |
| Wake-up at the searched code, 0.5 uA, 1.08 and 1.32 V | at most 10 us | 6.91 us | ss_cold vdd=1.08 | met |
| Wake peak at the searched code, 5 uA, 1.08 and 1.32 V | at most 2 | 1.76 | ff_hot vdd=1.32 | met |
| Wake peak at the searched code, 0.5 uA, 1.08 and 1.32 V | at most 2 | 1.986 | ff_hot vdd=1.32 | met |
| Device voltage in the wake at the searched code, 5 uA | at most 1.6 V | 1.38 V | ss_cold_bcs vdd=1.32 | met |
| Device voltage in the wake at the searched code, 0.5 uA | at most 1.6 V | 1.39 V | ss_cold_bcs vdd=1.32 | met |
| Step overshoot at the searched code, 5 uA | at most 5% | 4.12% | ff_hot | met |
| Step overshoot at the searched code, 0.5 uA | at most 5% | 0.03% | ff_hot_lowvdd | met |
| Phase margin at the searched code, 5 uA | at least 60 deg | 63.7 deg | ss_cold_bcs | met |
| Phase margin at the searched code, 0.5 uA | at least 60 deg | 60.5 deg | ff_hot | met |
| Wake-up at codes -32 and 31, 5 uA (tt) | at most 2 us | 1.30 us | tt trim_mode=2 | met |
| Wake-up at codes -32 and 31, 0.5 uA (tt) | at most 10 us | 6.40 us | tt trim_mode=2 | met |
| Wake peak at codes -32 and 31, 5 uA (tt) | at most 2 | 1.69 | tt trim_mode=2 | met |
| Wake peak at codes -32 and 31, 0.5 uA (tt) | at most 2 | 1.93 | tt trim_mode=2 | met |
| Step overshoot at codes -32 and 31, 5 uA (tt) | at most 5% | 0.18% | tt trim_mode=2 | met |
| Step overshoot at codes -32 and 31, 0.5 uA (tt) | at most 5% | 0.003% | tt trim_mode=2 | met |
| Phase margin at codes -32 and 31, 5 uA (tt) | at least 60 deg | 69.9 deg | tt trim_mode=2 | met |
| Phase margin at codes -32 and 31, 0.5 uA (tt) | at least 60 deg | 65.4 deg | tt trim_mode=2 | met |
| Closed-loop Q at codes -32 and 31, 5 uA (tt, model) | 0.5 to 0.707 | 0.509 to 0.580 | tt trim_code=-32; tt trim_code=31 | met |
| Closed-loop Q at codes -32 and 31, 0.5 uA (tt, model) | 0.5 to 0.707 | 0.579 to 0.589 | tt trim_code=31; tt trim_code=-32 | met |
| Re-settling after code -32 to 31 while awake, 5 uA | at most 2 us | 1.83 us | ss_cold | met |
| Re-settling after code 31 to -32 while awake, 5 uA | at most 2 us | 0.61 us | ss_cold | met |
| Re-settling after code -32 to 31 while awake, 0.5 uA | at most 10 us | 8.54 us | ss_cold | met |
| Re-settling after code 31 to -32 while awake, 0.5 uA | at most 10 us | 2.07 us | ss_cold | met |
| Start from VREF at 0 V and PD high: output error, 5 uA | at most 2% | 0.33% | ff_hot vdd=1.08 | met |
| Start from VREF at 0 V and PD high: output error, 0.5 uA | at most 2% | 0.56% | ff_hot vdd=1.32 | met |
| Start from VREF at 0 V and PD high: settled after VREF, 5 uA | at most 2 us | 1.93 us | ss_cold vdd=1.08 | met |
| Start from VREF at 0 V and PD high: settled after VREF, 0.5 uA | at most 10 us | 8.00 us | ss_cold vdd=1.08 | met |
| Supply current at that first operating point | at most 200 nA | 63.3 nA | ff_hot vdd=1.32 | met |

## Results

The figures below are the worst over the five corners of signoff/framebias.limits.toml: tt, ss_cold (ss, 1.08 V, -20 C, wcs passives), ff_hot (ff, 1.32 V, 85 C, bcs), ss_cold_bcs (ss, 1.08 V, -20 C, bcs) and ff_hot_lowvdd (ff, 1.08 V, 85 C, bcs). They come from the clean-clone CI run's `signoff run signoff/framebias.toml`, with every trim pin at VSS, in which fb_core, fb_bias and fb_pd are each simulated from their extracted layouts (capacitance only), joined by the top-level netlist, so only the wiring between the blocks is left out there. signoff labels such a run "schematic" in its table, because the benches' kit drivers (sg13g2_inv_1) have no layout. Rows with mismatch ran 30 fixed-seed samples at each corner named.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Whole sequence, worst output error (tt) | at most 2% | 0.14% | tt | met |
| Whole sequence, worst output error | at most 2% | 0.42% | ff_hot_lowvdd | met |
| Accuracy against VREF/R, 5 uA | at most 2% | 0.43% | ff_hot_lowvdd | met |
| Accuracy against VREF/R, 0.5 uA | at most 2% | 0.35% | ff_hot_lowvdd | met |
| Range ratio | 9.85 to 10.15 | 9.993 to 10.013 | ss_cold_bcs; ff_hot | met |
| Pair mismatch sigma, 5 uA (tt, ss_cold, ff_hot) | at most 1% | 0.60% | ss_cold, sigma of 30 samples | met |
| Wake-up, 5 uA | at most 2 us | 1.51 us | ss_cold | met |
| Wake-up, 0.5 uA | at most 10 us | 8.12 us | ss_cold | met |
| Phase margin, 5 uA | at least 60 deg | 65.4 deg | ss_cold_bcs | met |
| Phase margin, 0.5 uA | at least 60 deg | 60.9 deg | ff_hot | met |
| Step overshoot, 5 uA | at most 5% | 1.68% | ff_hot | met |
| Step overshoot, 0.5 uA | at most 5% | 0.03% | ff_hot_lowvdd | met |
| Line, 5 uA | at most 0.5% | 0.12% | ff_hot_lowvdd | met |
| Line, 0.5 uA | at most 0.5% | 0.08% | ff_hot_lowvdd | met |
| Supply current, 5 uA, outputs loaded (tt) | at most 60 uA | 36.6 uA | tt | met |
| Power-down current (ff_hot) | at most 200 nA | 62.8 nA | ff_hot | met |
| Bias start-up | at most 1 us | 0.46 us | ss_cold_bcs | met |
| Model wake-up against transistors, 5 uA | at most 20% | 13.51% | tt | met |
| Model wake-up against transistors, 0.5 uA | at most 20% | 11.26% | ff_hot | met |
| Wake-up, 5 uA, stretch | at most 1 us | 1.51 us | ss_cold | missed (stretch) |
| Output noise, 1 Hz to 1 MHz, 5 uA, stretch | printed | 1.86 to 2.64 nA rms | ss_cold; ff_hot_lowvdd | printed (stretch), from .noise |

The macro's own configuration adds the main figure on the macro extracted whole, with the wiring between its blocks (`signoff run signoff/framebias_macro.toml`, tt, ss_cold and ff_hot):

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Macro wake-up, 5 uA, extracted whole | at most 2 us | 1.64 us | ss_cold | met |

The duty configuration (`signoff run signoff/framebias_duty.toml`) runs the macro extracted whole through one duty cycle in each range: it wakes from power-down, settles, PD rises while it is awake, it sleeps for 10 us and wakes again. The duty bench (benches/duty.sp) writes every circuit node and ngspice's expanded netlist, and `python3 -m framebias.post devices` reads from them the largest voltage between two terminals of every MOS device of the macro over the whole cycle. It runs at the five corners and at ff_cold_bcs (ff, -20 C, bcs), where a node kicked past a rail goes furthest, each at 1.08 V and 1.32 V:

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Largest device voltage through the duty cycle, 5 uA | at most 1.6 V | 1.6013 V | ss_cold_bcs vdd=1.32 | missed, pending |
| Largest device voltage through the duty cycle, 0.5 uA | at most 1.6 V | 1.6009 V | ss_cold_bcs vdd=1.32 | missed, pending |

Both rows are met at every other corner and supply end (1.584 V at ss_cold, 1.539 V at tt and 1.518 V at ff_hot, all at 1.32 V). At ss_cold_bcs and 1.32 V the OTA tail's footer MFT turns off at PD rising about 2 ns before the park switches bring nb and nsu to VSS, and the channel charge of the tail devices then drives the isolated tail nodes ft and fl to -0.28 V, where they stay through the sleep while the gates of MT2SW (rng) and MLSW (yb) sit at VDD. Both rows stand in signoff/pending with that cause. The floating trim-driver headers, which read 1.883 V at ff_hot, and the target mirror's header in fb_bias, which read 1.5997 V at ff_cold_bcs, are mended (doc/failures.md).

The project adds rows of its own for the faults that the design reviews found (doc/design_review.rst). They come from the same run of framebias.toml. The rows at both supply ends wake the circuit at 1.08 V and at 1.32 V with each corner's process and temperature, and the rows under mismatch ran 30 fixed-seed samples at the corners named.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Wake-up under mismatch, 5 uA, mean plus 3 sigma (ss_cold) | at most 2 us | 1.72 us | ss_cold, 3sigma of 30 samples | met |
| Wake-up under mismatch, 0.5 uA, mean plus 3 sigma (ss_cold) | at most 10 us | 9.15 us | ss_cold, 3sigma of 30 samples | met |
| Wake-up at both supply ends, 5 uA | at most 2 us | 1.60 us | ss_cold vdd=1.32 | met |
| Wake-up at both supply ends, 0.5 uA | at most 10 us | 8.12 us | ss_cold vdd=1.08 | met |
| Wake peak over final, 5 uA, at both supply ends | at most 2 | 1.64 | ff_hot vdd=1.32 | met |
| Wake peak over final, 0.5 uA, at both supply ends | at most 2 | 1.84 | tt vdd=1.32 | met |
| Largest voltage across a device on dref, nd or gp, both supply ends | at most 1.6 V | 1.39 V | ss_cold vdd=1.32 | met |
| Least dref through the wake, both supply ends | printed | -0.028 V | ss_cold vdd=1.08 | printed |
| Closed-loop Q, 5 uA (model) | 0.5 to 0.707 | 0.555 to 0.696 | tt; ss_cold_bcs | met |
| Closed-loop Q, 0.5 uA (model) | 0.5 to 0.707 | 0.531 to 0.657 | ss_cold; ff_hot | met |
| Model noise over transistor noise, 1 Hz to 1 MHz, 5 uA | 0.8 to 1.25 | 1.004 to 1.014 | ss_cold_bcs; tt | met |
| Wake charge above the settled current, 5 uA | printed | -7.6 to 0.3 pC | ss_cold_bcs; ff_hot | printed |
| Wake charge above the settled current, 0.5 uA | printed | 0.9 to 5.3 pC | ss_cold_bcs; ff_hot | printed |
| Boost switch current while awake, 100 mV supply steps | at most 20 nA | 7.4 nA | ff_hot | met |
| Output change on 100 mV supply steps, 5 uA | printed | 7.5 to 13.2% | ff_hot; ss_cold | printed |
| Output change on 100 mV supply steps, 0.5 uA | printed | 25.9 to 56.8% | ff_hot; ss_cold | printed |
| Re-settling after RANGE rises (to 5 uA) | at most 2 us | 1.15 us | ss_cold | met |
| Re-settling after RANGE falls (to 0.5 uA) | at most 10 us | 6.54 us | ss_cold | met |
| Tail started with VREF late, VREF after PD, 1 ms supply ramp | at most 10 us | 0.46 us | ss_cold | met |
| Outputs settled after VREF arrives 20 us late, 5 uA | at most 2 us | 1.92 us | ss_cold | met |
| Outputs settled after VREF arrives 20 us late, 0.5 uA | at most 10 us | 8.00 us | ss_cold | met |
| Outputs settled after a VREF ramp, 0.5 uA | at most 10 us | 1.79 us | ss_cold | met |
| Outputs settled after a 10 us supply ramp, 0.5 uA | at most 10 us | 3.60 us | ss_cold | met |
| Outputs settled after a 1 ms supply ramp, 0.5 uA | at most 10 us | 6.20 us | ss_cold | met |
| No latch, 0.5 uA, from the latch state, 1.08 V and 1.32 V | at most 2% | 0.35% | ff_hot | met |
| Error against the circuit's own VREF/R, 5 uA, mean and 3 sigma | -2 to 2% | -2.48 to 2.33% | ff_hot, 3sigma of 30 samples; ss_cold, 3sigma of 30 samples | missed, pending |
| Error against the circuit's own VREF/R, 0.5 uA, mean and 3 sigma | -2 to 2% | -3.96 to 4.35% | ff_hot, 3sigma of 30 samples; ss_cold, 3sigma of 30 samples | missed, pending |
| Range ratio under mismatch, mean and 3 sigma | printed | 9.66 to 10.25 | ss_cold, 3sigma of 30 samples; ss_cold, 3sigma of 30 samples | printed, untrimmed |
| rhigh unit noise against 4kT/R | 0.98 to 1.02 | 1.00 to 1.00 | ff_hot; tt | met |

The supply-step figures are the largest excursion of any output while the loop recovers from a 100 mV step with 10 ns edges. The boost does not fire during them. Both self-error rows are limited by the array's output-to-reference mismatch, which the input pair cannot correct and a trim of the set resistor corrects only where the outputs share it (doc/attempts, doc/failures.md). At ff_hot the means are -0.92% (5 uA) and -1.18% (0.5 uA). In the 5 uA range that offset is the gate current of the active trim switches, which leaves at rret with the string's own current. Both rows stand in signoff/pending with the four attempts of doc/attempts. doc/crossings.md holds the row benches at the three crossings that the lock does not keep as corners (`make crossings`, outside CI), run once on an earlier clean-clone CI run's tree with every block extracted, before the header pull-downs of fb_rset and the removal of MPTH from fb_bias, and not run since, the cold start from VREF at 0 V and PD high and the trim search among them. All 198 rows are met there except the stretch row of the 5 uA wake (1.18 us at ss_hot_wcs against 1 us), and the cold start settles within 1.57 us (5 uA) and 5.94 us (0.5 uA) after VREF arrives.

## Model

framebias/model.py models the loop and the wake from the circuit's own equations. The loop is three nodes: gp with C_1, the Miller branch (C_C in series with R_Z) and dref with C_L and the set resistor, around the OTA's g_md and the reference unit's g_mo. Its characteristic polynomial gives the closed-loop Q and f0, and its loop gain the phase margin. The wake integrates the same nodes from the park state (gp at VDD, dref at 0 V) with the large-signal parts added: the pair splits the tail by a tanh of its input, the PMOS mirror starts from its park at VDD, the normal and boosted tail follow gp as the gp sweeps gave them, the boost starts as it did with gp held at VDD, the comparator trips with its measured hysteresis, and C_1 follows gp. The same file holds the output error (finite loop gain, offset and mirror sigma), the output noise with flicker, and the average supply current when the front end wakes framebias once a sample.

The model bench (`python3 -m framebias.model_bench`, bench model in signoff/framebias.toml) runs at each corner. It simulates the block benches in benches/model/ through the corner's header and netlist: a gp sweep with the boost held off and on, the admittances at the settled gp and the gate capacitance over gp with the Kelvin sense switch taken out, the comparator trip in both directions, the nulling resistor's own size, the boost's start with gp held at VDD, and the noise of the blocks in the 5 uA range. It then runs the wake bench's transistor wake and the noise bench's .noise run, and prints the model's wake-up time and output noise against them, with Q, f0 and the phase margin of each range.

| Corner | 5 uA: transistors, model | Error | 0.5 uA: transistors, model | Error | Q, 5 uA and 0.5 uA |
|---|---|---|---|---|---|
| tt | 1.039, 1.181 us | 13.6% | 5.10, 5.45 us | 6.8% | 0.555, 0.582 |
| ss_cold | 1.510, 1.500 us | 0.6% | 8.12, 8.47 us | 4.4% | 0.558, 0.530 |
| ff_hot | 0.768, 0.869 us | 13.2% | 3.08, 3.43 us | 11.3% | 0.619, 0.657 |
| ss_cold_bcs | 1.115, 1.119 us | 0.4% | 4.71, 5.02 us | 6.7% | 0.696, 0.606 |
| ff_hot_lowvdd | 0.857, 0.920 us | 7.4% | 3.25, 3.60 us | 10.7% | 0.611, 0.647 |

The figures come from the model bench of the clean-clone CI run's `signoff run signoff/framebias.toml` (transistors with every block extracted, model from the block benches on the same netlist, trim pins at VSS). It takes the cascode gate pc as settled at release and the comparator as prompt, it holds dref above a soft floor near 0 V where the clamp MDCL holds the transistors, and it uses VREF where the OTA sees the filtered vref_f. The set resistor's conductance and the sense switch are read from the resistor's ac current at rret, not from its DC current, because at code 0 the gates of five 5 uA trim switches sit at VDD and leak into the string (about 100 nA at ff_hot). The model leaves out the OTA mirror and the cascode, so its Q reads up to 0.09 below that of the transistor loop. Q in the 5 uA range is highest at ss_cold_bcs, where it reads 0.696 against at most 0.707 with RZ at 34.2 kOhm (doc/failures.md). The planted fault cascode_bias_long slows pc and is caught by model_wake_high.

The output noise of IOUT1 is the sum in power of four terms. An output unit is outside the loop, so its own drain-current noise reaches the output unchanged. The reference unit's noise and the set resistor's enter at dref, and below the loop bandwidth the loop cancels them in the reference branch by moving gp, which puts them on the output unit in full. The OTA's input noise, with the Kelvin sense switch's 4kT R in series, reaches the output through the loop as that voltage over R at low frequency. Each source is a white floor plus a 1/f part, fitted from 10 Hz to 100 kHz to a block .noise run (benches/model/noise.sp) with gp held at its settled value. That run gives the drain-current noise of one output unit, the OTA's noise current into gp, which g_md refers to its input, and the current noise of one set-resistor unit with VREF across it. The row model_noise_high holds the model's noise from 1 Hz to 1 MHz in the 5 uA range within 0.8 to 1.25 times that of the transistors.

| Corner | Transistors (nA rms) | Model (nA rms) | Model over transistors |
|---|---|---|---|
| tt | 2.151 | 2.182 | 1.014 |
| ss_cold | 1.855 | 1.878 | 1.012 |
| ff_hot | 2.633 | 2.655 | 1.008 |
| ss_cold_bcs | 2.248 | 2.257 | 1.004 |
| ff_hot_lowvdd | 2.645 | 2.661 | 1.006 |

These figures come from the model bench in the same whole run. In a `signoff sim signoff/framebias.toml model` run at tt with the core extracted and fb_bias and fb_pd from their schematics, the model's terms were 1.36 nA rms from the output unit, 1.43 nA from the reference unit, 0.43 nA from the set resistor and 0.77 nA from the OTA input, so the two array units carry 83% of the noise power. An array unit's flicker corner is 34 kHz at tt, and flicker is a third of its noise power in the band. The reference unit's term exceeds the output unit's because the closed-loop peaking near 1 MHz lifts its white part. On a copy patched with cascode_bias_long, the same run at tt read a ratio of 2.31, so this row misses under that fault as well as model_wake_high.

## Layout

Each block is drawn by a short Magic Tcl script (layout/fb_core.tcl, layout/fb_bias.tcl and layout/fb_pd.tcl) with the kit's device generators and the procedures of layout/rows.tcl. Its devices lie in rows, and each net runs on a Metal4 track in the channel between two rows. A net that spans several channels gets a Metal3 riser in the left margin, or a jumper through a row where an NMOS switch meets its PMOS partner, and every port gets such a lane, where the macro reaches it. Sensitive nets never share a span on neighbouring tracks. Each script also writes a pin list with the lanes and the channel bands of its block, which layout/framebias.tcl reads to place the stubs of the macro's channel where the block has no Metal4.

### fb_core

The core (fb_ota, fb_array and fb_rset) is also judged by its own configuration, signoff/framebias_core.toml. From the bottom up, its rows are:

| Row | Contents |
|---|---|
| tpmos | PMOS of the twelve switch drivers, the two sign inverters and the two disable NAND gates, each under its NMOS partner, with the jumpers of their outputs and NWell ties; the two range headers of the drivers under the 5 uA switches; the jumpers of the header nodes vh and vl at the right end |
| trim | 5 uA trim switches MSH0 to MSH5 (W 48u in six fingers) with the range switch MSBH, 0.5 uA trim switches MSL0 to MSL5, one four-finger stack for the two MIM switches of each bit of both banks, the NMOS of the drivers, sign inverters and NAND gates, the two header pull-downs MGHD and MGLD with the jumpers of their drains, substrate ties |
| res | set resistor with XR1 at the centre of its ten units, then the 5 uA trim segments from h6 down to rret and the 0.5 uA segments from l6 down to tap1, all rhigh of w 1u, a dummy at each end of the group; RZ at the left end, VREF filter string in order between its dummies, tail limiters MLIM and MLIM2. C_CL, C_CH, C_FH and C_FL (cap_cmim) lie against the top of this row, C_CH over the set resistor and C_FH over the filter. The twelve trim MIMs and C_F2 stand in columns on its bottom edge, with their pins down |
| nmos | Miller switches and their holds on gpc, the dref clamp MDCL, set-resistor switches, input pair as ABBA of stacks, filter switches with the boost bypass MFBYPBN, tail and limiter switches, substrate ties |
| pmos | PMOS switches over their NMOS partners, load over the pair, NWell ties |
| u0 to u3 | mirror array: unit halves common-centroid in u2 and u1, cascodes between them, dummies all round; C_GP lies beside the array, its pins down on the gp track of u2's gates, with gp on its top plate |

C_GP rises from the bottom of u2 over the free space right of the array, where no row uses Metal5, so it costs the block no area. Each device keeps the schematic's fingers except the input pair, whose 16 um devices are drawn as two fingers of 8 um so that the four devices of a side interleave, because the kit's MOS model depends on the finger width.

Every trim node that a switch reaches ends at the bottom of its segment, and where two segments meet at their tops a jumper takes the node down. The channel between the trim row and the resistor row takes branches from both sides, so each switch sits right of the segment nodes it shorts, under nodes nearer rret than its own, and clear of the dummies' VSS pins. In any other order two branches of one column would have to cross. Each 5 uA switch lies beside its own segment, so its source and drain tracks are a few um long, and MSH0 and MSBH end on rret next to the four pieces of bit 0. The 0.5 uA segments kept their places in the resistor row when that trim moved between the upper units and tap1. Their ends now reach l6 on XR2's track and tap1 on the track of the tap1 jumper at the left end. The place of the old wide range switch of the 0.5 uA trim is left empty, so the MIM switch stacks stay under their MIMs. A MIM column is stacked with a 1 um gap between plates. The small MIMs of bits 0 to 2 take the places on the row's edge next to their switches, because the wiring of a bottom plate that is switched off stays on vref_f in series with its MIM. The twelve trim ports have their lanes at the bottom of the margin, outside the earlier lanes, which keep their places.

`signoff run signoff/framebias_core.toml` ends in SIGNOFF PASS: no DRC error, LVS matched (205 devices and 32 ports), and the core alone regulates within 0.10%, 0.19% and 0.21% of VREF/R at tt, ss_cold and ff_hot (core bench, extracted, trim pins at VSS). The block is 168.1 x 238.2 um (40,029 um^2) with 2,338 fF of extracted wiring capacitance. The trim segments make the resistor row 27 um wider, the twelve trim lanes widen the margin by 10 um, and the two trim rows with their channels add 36 um of height. The gated switch drivers with their headers and NAND gates add another 7.9 um of width and 2.1 um of height, and the two header pull-downs with the jumpers of their drains 5.2 um of width. The main nets carry the following, counting their capacitance to ground and to every other net (the core's extracted netlist from the same run).

| Net | Wiring (fF) |
|---|---|
| gp | 84.9, of which 57.0 to VDD |
| dref | 51.8 |
| vref_f | 104.6, of which 39.5 to VSS and 12.9 to f2, mostly the trim MIMs' top plate pins and their track |
| gpc | 50.9, of which 17.8 to VSS, mostly the Miller plates' bottom to the substrate, and 9.9 to the 5 uA trim nodes under C_CH |
| tap1 | 46.9 |
| vsense and vfb | 19.0 and 8.2 |
| nd | 15.2 |
| cbh0 to cbh5, cbl0 to cbl5 | 8.1 to 15.4 for bits 0 to 2, 21.4 to 31.8 for bits 3 to 5 |

The sizes sit in variables at the top of the script (`unit`, `casc`, `rhigh`, `rfilter`, `rz`, `pair`, `load`, `caps` and the tables `ota`, `rset` and `segments`), and the rows, channels, risers and wells follow them. Each device is one entry in its row's list, and the trim MIMs' columns are one list.

### fb_bias and fb_pd

fb_bias has six rows. From the bottom up, they hold the boost target trim, with the PMOS halves of its seven inverters in their own well and beyond it their NMOS halves and the sixteen shorting pairs, each a range switch in series with a bit switch; the three rhigh resistors, each folded into equal series segments between dummies (RL six of 45 um, RD four of 37 um, RT five of 37 um, as the schematic shows them), with RT's trim segments of 37, 18.22 and 9.06 um continuing its fold at the grounded end, and CT and the bias sinks against the top of the row; the comparator pair MA and MB and the target pair MNTA and MNTB, each between dummies; the target mirror between dummies with the comparator load; the boost sinks, with MNCEH drawn as three parallel parts of three fingers and a substrate tie before each part, which LVS merges into the schematic's one device of nine fingers; and the boost source MPB beside its diode MPD, with the taps MTAP and MTAP2 on gp between dummies. The trim's inverter inputs and the string nodes share the channel above the trim row, and the inverter outputs meet the pair gates in the channel below it, so the lanes of the eight trim ports stay at the bottom of the block. fb_pd is two rows, the four inverters with each PMOS over its NMOS, and the six park switches. The short devices branch their gates away from their diffusion, so the gates share the channel between the rows. Neither block has estimated wire loads any more: the extraction supplies them.

### Rules that signoff does not run

`make layout` runs layout/check_rules.py on every block and on the macro, and the kit's own antenna deck (the KLayout DRC's run_drc.py with --antenna_only, one thread) on the macro through layout/antenna.py, which fails the build on any violation. On the macro in the clean-clone CI run every part of every N+ area outside NWell lies within 17.0 um of a substrate tie (LU.b allows 20 um; the kit's deck, which the sign-off DRC runs, flags only an area that lies wholly beyond 20 um, and passes a long strip with a tie near one end), no metal breaks the wide-line spacing (the least margin is 0.15 um beside a wide Metal5 line and 0.36 um beside a wide Metal4 line), and the antenna deck finds no violation. tests/cases/rule_layouts.py writes small layouts that hold and break each rule, and tests/test_layout_rules.py runs the scripts on them, the antenna deck among them on a gate with a small and a large poly pad.

What is still open, with its figure and reason, stands in signoff/pending, and doc/failures.md records the failures met on the way.

## Sign-off

The project is judged by `signoff`, the machine's sign-off command, which the project needs and does not contain. It simulates every bench at every corner of signoff/framebias.limits.toml (a copy of the locked specification) and holds each figure to its limit. There are four configurations: signoff/framebias.toml holds every row of the specification and the project's own rows with each block extracted, signoff/framebias_core.toml judges the drawn core alone, signoff/framebias_macro.toml judges the macro extracted whole, with its DRC, LVS and LEF, and signoff/framebias_duty.toml runs the macro extracted whole through a duty cycle and holds every MOS device to the kit's 1.6 V. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

framebias has no synthesised logic. Its PD and RANGE logic is a few transistor-level inverters and switches inside fb_pd and fb_bias, simulated with the analog blocks in every bench, so it has no RTL bench, Icarus test or OpenROAD flow.

Six faults are planted as patches in tests/faults/, which signoff's faults check applies to a copy of the project before it rebuilds and reruns the item named, or runs the command named. Each must turn that passing item or command into a failing one. A fault in fb_bias or fb_pd changes the block's layout script with its schematic, so that the patched copy still passes LVS and the fault is caught by the row it aims at. The figures below come from the faults check of the clean-clone CI run of `signoff run signoff/framebias.toml`, `signoff run signoff/framebias_core.toml` and `signoff run signoff/framebias_macro.toml`, with every block extracted from the patched copy's layout. The faults check of signoff/framebias.toml caught its four faults in 896 s at the five corners, the trim fault among them, now that the trim decks carry the node shunts and the nodeset. CI took 87 minutes on 8 cores, against 24 before the trim: the spec stage of signoff/framebias.toml alone took 66 minutes, and the duty configuration 5. The extracted blocks simulate more slowly with the trim's devices and capacitance, and the trim benches add about 60 CPU-minutes.

| Patch | Slip | Caught by | Under the fault |
|---|---|---|---|
| gp_park_wrong_phase.patch | park switch MP5 on gp in fb_pd gated by pdi in place of pd_b, so gp is held at VDD while awake | function_tt (sequence bench, tt) | worst output error 99.999% |
| tail_tap_half_unit.patch | tail tap MTAP in fb_bias drawn as an array half (W 7u) in place of a fifth of a unit (W 2.8u), so the OTA tail carries about 2.5 times the current it is sized for | overshoot_low (step bench, five corners) | 18.1% at ff_hot, 4.8 to 18.1% at the five corners, over 5% at four |
| hold_switch_on_vref_f.patch | NMOS half of the C_FL hold switch in layout/fb_core.tcl drawn onto vref_f in place of VREF | lvs of signoff/framebias_core.toml | port VREF lacks one NMOS source/drain, vref_f unmatched |
| cascode_bias_long.patch | cascode-bias sink MNR in fb_bias drawn with the size of a boost target finger (W 1u L 8u in place of W 2u L 2u), so pc gets about an eighth of its bias current | model_wake_high (model bench, five corners) | 57.1% at ff_hot, above 20% at three of the five corners, where the model takes pc as settled |
| trim_bits_swapped.patch | 5 uA trim segments of bits 3 and 4 swapped (XRH3 drawn 15.96 um and XRH4 7.93 um), in the schematic and in layout/fb_core.tcl, so the current against code is no longer monotonic | trim_step_largest_high (trim bench at 27 C, five corners) | largest step 13.86% at ss_cold, 13.76 to 13.86% at the five corners |
| boost_sink_one_strip.patch | boost sink MNCEH in layout/fb_bias.tcl drawn as one strip of nine fingers with substrate ties only at the ends of its row | `make layout` in signoff/framebias_macro.toml (layout/check_rules.py on fb_bias) | LU.b margin -5.0 um: the middle of the strip lies 25 um from a tie |

## Commands

Set up and run the main job:

    make setup signoff

Run the tests:

    make test

`make` alone netlists the five leaf schematics with xschem into build/xschem/, writes the LVS schematics of the core and of the macro to build/core/fb_core.spice and build/macro/framebias.spice, and draws the three blocks and the macro into build/layout/ (`make layout`), with the macro's LEF, its rule figures and its antenna run. `make plot` renders doc/fb_core_layout.png and doc/framebias_layout.png from those GDS files. `bash .ci/run` does all of it from a clean tree and prints signoff/pending.

The committed doc/datasheet.md and its plots were made by `make datasheet` in the clean-clone CI run's tree, after its whole runs, so its table carries that run's figures. `make datasheet` writes doc/datasheet.md and its plots (doc/datasheet_*.png) with framebias/datasheet.py, outside CI. Its table comes from the last whole runs of signoff/framebias.toml, signoff/framebias_core.toml, signoff/framebias_macro.toml and signoff/framebias_duty.toml (`make signoff`), which it refuses when they are missing, incomplete or older than their sources. Its curves come from `signoff sim` runs, one at a time, of the configuration doc/datasheet/framebias_datasheet.toml, which adds three datasheet benches (an output sweep, an .ac run on VDD and a noise density run) to the project's own and gates nothing. It took 17 minutes there (14 runs), the model bench at the five corners among them.

## Tree

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics fb_ota, fb_array, fb_rset, fb_bias and fb_pd, with their symbols |
| spice/ | fb_core.spice (OTA, array and set resistor, the drawn core) and framebias.spice (the top level, which closes the loop and joins rret to VSS), both hand-written |
| benches/ | one ngspice deck a bench, fixture.spice with the drivers, loads and the VREF/R replica, trim.spice with the trim search that the benches at a trimmed code include, and in benches/model/ the model's block benches |
| framebias/ | the Python measurement code that the benches call as post scripts, the model (model.py) and its command bench (model_bench.py), and the datasheet generator |
| layout/ | rows.tcl (the row and channel procedures), fb_core.tcl, fb_bias.tcl and fb_pd.tcl (the blocks), framebias.tcl (the macro and its LEF), gds_fix.py (rhigh layers that Magic leaves out), check_rules.py (LU.b and wide-line spacing), antenna.py (the kit's antenna deck) and plot_layout.py |
| signoff/ | the configurations, the copies of the locked limits and the pending list |
| crossings/ | a configuration that adds the three crossings the lock does not hold, and record.py, which runs the row benches there and writes doc/crossings.md |
| tests/ | pytest files, in tests/cases/ the small ngspice decks and waveforms that they use, and in tests/faults/ the planted faults |
| doc/ | design review, failures, crossings, the datasheet and its plots, layout plots; in doc/datasheet/ the datasheet's configuration and benches |

The benches feed VREF through 2 kOhm and PD and RANGE through two sg13g2_inv_1 on their own supply. Each output is loaded by a diode-connected sg13_lv_nmos (W 2u L 2u) with 0.5 pF of cap_cmim, except where a bench holds the outputs by sources. Each DC figure is checked against the nb diode current in fb_bias, which the OTA tail copies, so a dead bias reads as a failed figure. Every block is simulated from its extraction, which renumbers its devices and names its inner nets after their leaf (xota_vref_f for vref_f in fb_ota), so the benches read no device inside a block and give their operating-point hints by those names. A bench that needs a device's current in fb_bias (the nb diode, the boost switch) reads it from a copy of that device in fixture.spice, whose terminals follow the device's own node voltages through voltage-controlled sources, and whose junction areas are the schematic's. The selferror and power benches read the set resistor's own current at its return rret. The coldstart bench starts from an operating point with VREF at 0 V and PD high, as a chip-level simulation does before its reference is up, then releases PD and steps VREF. The latch bench starts the low range from that second state (gp low, vsense at VDD) at 1.08 V and at 1.32 V, and prints the output error it settles to. The startup bench reads a run as started only when it also ends with vsense within 2% of VREF and the boost off. It also prints the time for every output to settle within 1% after VREF becomes valid, or after a supply ramp ends, for each late-VREF and ramp case. The rhigh bench prints one set-resistor unit (w 1u l 81.07u) at each corner (120.0, 166.9, 78.7, 100.2 and 78.7 kOhm at tt, ss_cold, ff_hot, ss_cold_bcs and ff_hot_lowvdd) and the ratio of its unbiased noise to 4kT/R, which is 1.00 at all five.

Every bench runs on KLU, except the noise decks, which ngspice runs only on Sparse, and the dc and selferror benches, whose held-output transients run about three times longer on KLU.

Tools: ngspice, xschem and the IHP SG13G2 PDK under $PDK_ROOT, `signoff`, and Python 3 with numpy, pytest, klayout and matplotlib (`make setup` installs them), and Magic and KLayout for the layout.

# KIRB datasheet

KIRB is a fully differential switched-capacitor gain stage for the readout chain of a CMOS image sensor, to be delivered as a hard macro on SKY130 (sky130_fd_pr, 1.8 V devices); so far only its amplifier core is drawn (see open items). It samples a differential input on 2 pF per side, transfers the charge onto 0.5 pF, and drives the ADC's 1 pF sampling load with a gain of +4 at 5 MS/s. The main amplifier is a folded cascode with a PMOS input pair whose NMOS and PMOS cascodes are each held by a gain-boost amplifier. The input-referred offset is trimmed once in production test through a 5-bit current DAC on the folding nodes.

Every figure below names its source: the extracted core (kirb_ota with both boost amplifiers from its layout, the other blocks from their schematics, which have no layout), the schematic alone, or the Python model. Unless a row says otherwise, figures come from `signoff run signoff/kirb.toml` in the CI run of commit d3ad241. The corners are tt (1.8 V, 27 C), ss (1.7 V, −20 C, high R and C) and ff (1.9 V, 85 C, low R and C), each also at −20 C and 85 C where the row asks.

## Block diagram

```
 clk1 clk2 en ──► kirb_clkgen ── p1, p1e, p2 (and complements) ───────────┐
                                                                           ▼
 vinp ─2k─┐   ┌────────── kirb_sampler ───────────┐   ┌──── kirb_ota ─────────────┐
 vinn ─2k─┴──►│ TG(p1) ─ Cs 4 x 0.5 pF ─┬─ top ───┼──►│ PMOS pair, NMOS and PMOS  ├─► voutp ─ 1 pF
              │ TG(p2) bottom plates    │ sw(p1e) │   │ cascodes, kirb_boostn,    │─► voutn ─ 1 pF
              │ shorted                 │ to vcmi │   │ kirb_boostp               │
              │                         └─ Cf ◄───┼───┤                           │
              │ TG(p1) output reset               │   └──▲ fold ──────────▲ cmc ──┘
              └───────────────────────────────────┘      │                │
 trim[4:0] ────────────────────────────────────────► kirb_trimdac    kirb_cmfb (p1, p2, vcmo)
 iref (10 uA) ─► kirb_bias: cascode bias with start-up, vcmo = vdd/2, vcmi ─► every block
```

## Operation

In p1 the bottom plates of Cs track the input through transmission gates, the top plates sit at vcmi and the outputs are shorted together. p1e opens the top-plate switches before p1 opens the input switches, so the charge held on Cs does not depend on the signal. In p2 the bottom plates are shorted together and the charge of Cs moves onto Cf, so voutp − voutn = +4 (vinp − vinn). The input common mode does not reach the amplifier, because the bottom plates are shorted to each other and not to a reference. The ADC samples the output at the end of p2, and the output starts from zero in every p2. A switched-capacitor common-mode loop holds the output common mode at vcmo = vdd/2.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential input, ±0.175 V full scale, through the column buffer's source impedance |
| voutp, voutn | output | differential output, ±0.7 V full scale about vcmo = vdd/2, for a 1 pF load per side |
| iref | input | reference current, 10 uA sunk by the bias generator |
| clk1, clk2 | input | non-overlapping phase clocks: clk1 high samples, clk2 high amplifies |
| en | input | high enables; low turns every bias current off and every phase low |
| trim4 .. trim0 | input | offset trim word, sign-magnitude: trim4 is the sign, trim3 .. trim0 the magnitude; 00000 is trim off and 10000 is never written |
| vdd, vss | supply | 1.7 to 1.9 V, ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.7 | 1.8 | 1.9 | V |
| Temperature | −20 | 27 | 85 | C |
| Reference current iref | | 10 | | uA |
| Conversion rate | | 5 | | MS/s |
| clk1 and clk2 high time, each in a 200 ns period | 95 | | | ns |
| Clock edges | | 1 | | ns |
| Input common mode | 0.5 | 0.9 | 1.3 | V |
| Input differential range | −0.175 | | 0.175 | V |
| Source impedance, each input | | 2 | | kΩ |
| Load, each output | | 1 | | pF |

## Electrical characteristics

Minimum and maximum are taken over the corners and temperatures named in the last column. Typical is tt, at 27 C unless the row names a temperature. The input-referred figures are the differential output divided by 4.

| Characteristic | Min | Typ | Max | Unit | Conditions | Source |
|---|---|---|---|---|---|---|
| Transfer error, largest deviation from 4 x input, offset removed | 0.0011 | 0.0011 | 0.0039 | %FS | tt, ss, ff; staircase of ±0.175 V | extracted |
| Transfer error at the ends of the input common-mode range | 0.0014 | | 0.0055 | %FS | ss at 0.5, 1.1 and 1.3 V | extracted |
| Settling error of a 1.0 V step, 90 ns after clk2 rises | 0.00015 | 0.0071 (85 C) | 0.029 | % | tt, ss, ff at −20 and 85 C | extracted |
| Settling error of the same step at 70 ns | 0.0031 | 0.060 (85 C) | 0.164 | % | as above | extracted |
| Final value of the 1.0 V step (p2 held 500 ns) | 0.99994 | | 1.00004 | V | as above | extracted |
| Main loop time constant, ±12.5 mV step | 6.43 | 8.79 (85 C) | 9.69 | ns | as above | extracted |
| Doublet time constant over the main loop's | 0.173 | 0.199 (85 C) | 0.305 | | as above | extracted |
| Amplifier DC gain over ±0.7 V output | 105.2 | 114.96 (85 C) | 122.9 | dB | as above | extracted |
| Amplifier DC gain at ±1.0 V output | 90.5 | 111.1 | 111.1 | dB | tt, ss and ff at their own temperature | extracted (model testbench) |
| Main loop phase margin | 88.1 | 88.8 (85 C) | 91.1 | deg | as above | extracted |
| Common-mode loop phase margin | 80.6 | 87.8 (85 C) | 89.5 | deg | as above | extracted |
| Boost loop phase margin, lower of the two | 57.9 | 61.4 (85 C) | 62.8 | deg | as above | extracted |
| Boost amplifiers' own common-mode loops, lower of the two | 78.4 | 80.0 (85 C) | 81.1 | deg | as above | extracted |
| Input-referred noise, .noise estimate with kT/C | 109.7 | 115.3 | 123.7 | uV rms | tt, ss, ff at 85 C | extracted |
| Offset before trim | 0.078 | | 4.56 | mV | 90 mismatch samples, tt, ss, ff | extracted |
| Offset after trim, 27 C and 1.8 V | 0.006 | | 0.40 | mV | 90 samples | extracted |
| Offset with the same code at the corner's supply and temperature | 0.018 | | 0.94 | mV | 90 samples | extracted |
| Trim step, from code 0 to +15 and to −15 | 0.75 | | 0.85 | mV a code | 90 samples | extracted |
| Trim range, the smaller of the two sides | 11.2 | | 12.7 | mV | 90 samples | extracted |
| Power, clocks running | | 1.89 | | mW | tt, 1.8 V | extracted |
| Output common mode after power-up and after enable, error against vcmo | 4.2 | 4.3 | 5.0 | mV | tt, ss, ff | extracted |
| Bias branch error after a slow supply ramp and after enable | 2.4 | 2.4 | 6.0 | % | tt, ss, ff | extracted |
| Model against transistors, output 90 ns after clk2 rises, ±1.0 V steps | 0.0008 | 0.0022 | 0.0059 | %FS | tt, ss, ff | model |
| SNDR of the model, −1 dBFS sine, 4096 samples | 59.0 | 60.4 | 61.5 | dB | tt, ss, ff | model |

The DC gain at ±1.0 V comes from the gain testbench run inside the model testbench at the three corners (tt 111.1 dB, ss 90.5 dB, ff 105.8 dB).

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the amplifying phase is held and its output noise from .noise (1 kHz to 1 GHz) is divided by 4 and combined with 2kT/Cs of the sampling capacitors. At ff and 85 C the kT/C part is 92.6 uV and the amplifier adds 82.0 uV.

## Timing and start-up

The clock generator makes p1, p1e and p2 from clk1 and clk2 with transistor-level gates. The figures below are read at vdd/2 in the fourth period of the clocks testbench (`make characterize` on commit d3ad241).

| Characteristic | tt | ss | ff | Unit |
|---|---|---|---|---|
| p1e falls before p1 | 1.10 | 1.44 | 0.89 | ns |
| p1 falling to p2 rising | 3.79 | 3.43 | 4.03 | ns |
| p2 falling to p1 rising | 5.98 | 6.32 | 5.80 | ns |
| p1 high | 95.13 | 95.15 | 95.09 | ns |
| p2 high | 95.10 | 95.12 | 95.07 | ns |
| Start-up after power-up | 0.90 | 1.50 | 0.90 | us |
| Start-up after en rises | 1.99 | 2.19 | 1.99 | us |

Start-up is counted from the supply's 90 % point, or from en's rising edge, to the first end of p2 from which the output common mode stays within 5 mV of vcmo and the differential output within 1 mV of its settled value at the end of every p2 to the end of the run, at least ten p2 ends in all. The supply ramps over 5 us with the clocks running, and the reference current is a source that falls to zero over the last 0.2 V below the supply. Start-up times are whole periods of 200 ns. Since the bias generator holds cmc and the cascode gates at the rails while en is low (see standby), start-up after en rises takes 1.99 to 2.19 us, where it took 0.99 to 1.99 us with those nodes left floating (`make characterize` on commits d3ad241 and 6227e61); start-up after power-up is unchanged.

## Standby

With en low every bias current is off and p1, p1e and p2 are low, so the sampling switches are open and the inputs see only the switches' junctions. The bias generator holds cmc, bnp and bnn at ground and bpp and bpn at vdd, which turns the amplifier's steering devices and cascodes off, and it holds vcmo at vdd. The figures below are read with the clocks running and a 0.2 V differential sine at 1.25 MHz on the inputs, after 1.55 us with en high (standby testbench in the CI run of commit d3ad241, rows standby_current, standby_phases and standby_input).

| Characteristic | tt | ss | ff | Unit |
|---|---|---|---|---|
| Supply current with en low, clocks running | 0.046 | 0.035 | 1.41 | uA |
| Highest level of p1, p1e and p2 with en low | 0.0003 | 0.0003 | 0.059 | mV |
| Largest input current with en low | 0.028 | 0.030 | 0.026 | uA |

The supply current excludes iref and is the mean over the last three periods of 8.45 us with en low. At ff it is then 0.3 % below the three periods before, and at tt and ss about 8 % below, so at tt and ss it is still falling slowly. A stage that starts with en low, from a DC operating point, draws 0.0056 uA at tt, 0.0002 uA at ss and 1.26 uA at ff (enable testbench, `make characterize` on commit d3ad241).

## Offset trim

The trim DAC steers binary-weighted currents of 1, 2, 4 and 8 units into foldp or foldn, by the sign bit, and shifts the input-referred offset by about 0.8 mV a code. The DAC's transfer at tt with the input shorted is plotted below: 0.793 to 0.798 mV a code, from −11.92 mV at code −15 to +11.92 mV at code +15 (`make characterize` on commit d3ad241, nominal devices).

Production test trims once at 27 C and 1.8 V with kirb/trim.py:

1. Short the inputs at the common mode, enable the stage and run the clocks for at least twelve periods.
2. Read the differential output at the end of p2 with trim 00000.
3. Write code +15 (01111), wait at least six periods and read the output again.
4. The step is the difference over 15 codes. The routine picks the code nearest to cancelling the first reading and writes it in sign-magnitude.

The routine refuses a reading that is not an ASCII decimal number in volts without a unit (such as -1.25e-3), a reading beyond ±0.2 V, a step that lowers the output, a step outside 0.6 to 1.0 mV a code at the input (2.4 to 4.0 mV at the output, judged to 0.1 uV), and a part whose nearest code lies beyond ±15. A refused part is not trimmed, and its refusal names the reason (reading, step or range). Note that a dead bit 0 or 1 leaves the step inside the window, so the two readings cannot find it.

`make trim-yield` runs the same routine on 10 000 model instances for each corner. Each instance's offset and DAC step are drawn from the spread of the 90 mismatch samples of a sign-off run, the tester's reading is the mean of 64 conversions with the model's noise, and the drift of the offset from 27 C and 1.8 V to the corner's supply and temperature is a least-squares fit over that corner's samples. A refused instance counts against the yield, and the refusals are printed by reason.

On the CI run of commit d3ad241 (`make trim-yield` with that run's folder):

| Corner | Trimmed at 27 C ≤ 0.6 mV | Same code at the corner ≤ 2.5 mV | Refused | Worst trimmed | Worst at the corner |
|---|---|---|---|---|---|
| tt | 100 % | 100 % | 0 | 0.432 mV | 0.432 mV |
| ss | 100 % | 100 % | 0 | 0.438 mV | 1.427 mV |
| ff | 100 % | 100 % | 0 | 0.457 mV | 1.409 mV |

The trimmed offset is at most half a step plus the reading's noise, so its worst case follows the largest step drawn. The samples' own DAC steps depart from a straight line by up to 0.030 mV, which the model's linear DAC does not carry.

## Model

kirb/model.py gives the output of one conversion from the charge on the top plates, cs·vin = cf·vout + (cs + cf + cp)·vx, where vx is the amplifier input that holds vout, the integral of 1/A(vout) over the output. The output leaves reset, moves by a small share of the coming output while both phases are low, and then slews at the slew rate until the remaining error is the slew rate times the main time constant. The rest settles as the main exponential, and a share of the step settles with the doublet's time constant. Offset, the trim DAC and the charge-injection pedestal add to the settled output, and each conversion carries kT/C and the amplifier's noise as independent Gaussian terms with a fixed seed.

The model testbench (benches/model.py) makes its own block runs at each corner: the amplifier alone for its DC gain at five output levels, the sampling network alone for cs and cf, the stage in the sampling state for the rest of the top-plate capacitance, the held amplifying phase for .noise, and the settle testbench's stimulus on the stage. From that transient come the main and doublet time constants and the doublet's share (a two-exponential fit of the output's ±12.5 mV steps), the slew rate (the steepest slope of the ±0.7 V steps), and the offset and pedestal (the output and the summing nodes at the end of p2 with the input shorted). The ±1.0 V steps of the same transient are the transistor figures that the model is compared with.

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| cs, cf, rest of the top plate | 2.000, 0.500, 0.581 | 2.257, 0.564, 0.957 | 1.758, 0.440, 0.485 | pF |
| Feedback factor | 0.162 | 0.149 | 0.164 | |
| Lowest DC gain over ±1.0 V | 111.1 | 90.5 | 105.8 | dB |
| Main time constant | 7.85 | 7.94 | 8.10 | ns |
| Doublet time constant, share of the step | 1.45, 3.9 % | 2.42, 9.0 % | 1.83, 3.5 % | ns |
| Slew rate | 73.1 | 73.1 | 69.9 | V/us |
| Delay from clk2 rising | 0.96 | 1.16 | 0.95 | ns |
| kT/C and amplifier noise at the input | 79.9, 67.7 | 72.0, 58.3 | 92.6, 82.0 | uV rms |
| Output 90 ns after clk2 rises, +1.0 V step: transistors, model | 0.999956, 0.999986 | 1.000015, 0.999933 | 0.999959, 0.999969 | V |

The nominal corners carry no mismatch, so offset and pedestal read below 0.1 uV. The model holds the gain between its five points by interpolating 1/A, which overstates the gain error at ss, where the gain falls to 90.5 dB at ±1.0 V. The doublet's share comes from a small step, so a slow doublet that a large step excites harder is not carried in full.

## Plots

Settling error of the +1.0 V step against time at tt, ss and ff, 85 C (settle testbench, extracted core):

![settling](plots/settle.png)

Loop gain and phase of the main differential loop in the amplifying phase (loops testbench, extracted core):

![loop gain](plots/loop.png)

Output noise density in the held amplifying phase (noise testbench, extracted core):

![noise](plots/noise.png)

Offset before and after trim, 90 mismatch samples (offset testbench, extracted core):

![offset](plots/offset.png)

Trim DAC transfer at tt, input shorted (`make characterize`, extracted core):

![trim dac](plots/dac.png)

Output spectrum of the model at tt, a −1 dBFS sine at 1.26 MHz over 4096 conversions, SNDR 60.4 dB (model testbench):

![model spectrum](plots/spectrum.png)

Layout of kirb_ota, 90 um by 317 um (`make layout-png`):

![layout](kirb_ota_layout.png)

doc/plots.py draws every plot above except the layout from a sign-off run's folder and the characterisation folder (`make plots`). The plots in this document come from the CI run of commit d3ad241 and `make characterize` on commit d3ad241.

## Open items

These items stay open in signoff/pending:

| Item | Status |
|---|---|
| Settling in 70 ns (stretch) | 0.164 % at ss and 85 C against 0.05 %. The 2 pF load on each output that holds the noise row at ff sets the main time constant there. Three loads were tried, and 1.5 pF gave 0.074 %, but the row needs about 1.28 pF, where the noise row fails at ff, 1.7 V, 85 C with low R and C. |
| 5 % noise margin (own aim) | 123.7 uV at ff and 85 C and 125.2 uV at ff, 1.7 V, 85 C with low R and C (`make crossings` on commit d3ad241), against 123.5 uV. A larger load meets it but fails the 90 ns settling row at ss and 85 C. |
| Doublet ratio on mismatch samples at the crossings | Every mismatch sample of `make crossings` gives a figure, but two of the ten read a doublet ratio above 1.0 from the output's two-exponential fit, with terms of 7.9 and 18.2 ns that neither boost loop shows on its own nets. The doublet row is judged without mismatch. |
| Hard macro | Only the amplifier core with its boost amplifiers is drawn. The sampling network, common-mode feedback, bias generator, trim DAC and clock generator are schematics with estimated wire loads, and the stage has no assembled layout or LEF yet. |
| Gain 8 and correlated double sampling | Not built yet. |

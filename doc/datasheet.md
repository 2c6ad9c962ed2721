# KIRB datasheet

KIRB is a fully differential switched-capacitor gain stage for the readout chain of a CMOS image sensor, to be delivered as a hard macro on SKY130 (sky130_fd_pr, 1.8 V devices). Every block is drawn and extracted; their assembly into the macro is still open (see open items). It samples a differential input on 2 pF per side, transfers the charge onto 0.5 pF, and drives the ADC's 1 pF sampling load with a gain of +4 at 5 MS/s. The main amplifier is a folded cascode with a PMOS input pair whose NMOS and PMOS cascodes are each held by a gain-boost amplifier. The input-referred offset is trimmed once in production test through a 5-bit current DAC on the folding nodes.

Every figure below names its source: the extracted stage (every block from its own layout: kirb_ota with both boost amplifiers, kirb_sampler, kirb_cmfb, kirb_bias, kirb_trimdac and kirb_clkgen), the schematic alone, or the Python model. The wiring between the blocks is not drawn yet. Unless a row says otherwise, figures come from `signoff run signoff/kirb.toml` in the CI run of commit 9d5e03a. The corners are tt (1.8 V, 27 C), ss (1.7 V, −20 C, high R and C) and ff (1.9 V, 85 C, low R and C), each also at −20 C and 85 C where the row asks.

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
| clk1, clk2 | input | phase clocks: clk1 high samples, clk2 high amplifies; they may be complementary, as the stage makes its own non-overlapping phases |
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
| clk1 and clk2 high time at vdd/2, each in a 200 ns period, so that the gap between them runs from 5 ns down to none (complementary clocks) | 95 | | 100 | ns |
| Clock edges | | 1 | | ns |
| Input common mode | 0.5 | 0.9 | 1.3 | V |
| Input differential range | −0.175 | | 0.175 | V |
| Source impedance, each input | | 2 | | kΩ |
| Load, each output | | 1 | | pF |

## Electrical characteristics

Minimum and maximum are taken over the corners and temperatures named in the last column. Typical is tt, at 27 C unless the row names a temperature. The input-referred figures are the differential output divided by 4.

| Characteristic | Min | Typ | Max | Unit | Conditions | Source |
|---|---|---|---|---|---|---|
| Transfer error, largest deviation from 4 x input, offset removed | 0.0015 | 0.0076 | 0.0109 | %FS | tt, ss, ff; staircase of ±0.175 V | extracted |
| Transfer error at the ends of the input common-mode range | 0.0028 | | 0.0090 | %FS | ss at 0.5, 1.1 and 1.3 V | extracted |
| Differential output after an input common-mode step from 0.9 V to 1.3 V and 0.5 V | 0.98 | 1.43 | 1.61 | uV | tt, ss, ff | extracted |
| Settling error of a 1.0 V step, 90 ns after clk2 rises | 0.00013 | 0.0068 (85 C) | 0.0287 | % | tt, ss, ff at −20 and 85 C | extracted |
| The same with clk1 and clk2 each high for 97.5 ns and for 100 ns | 0.00013 | 0.0089 (85 C, 100 ns) | 0.0383 | % | as above | extracted |
| Settling error of the step at 70 ns, 95 ns phases | 0.0030 | 0.059 (85 C) | 0.165 | % | as above | extracted |
| Final value of the 1.0 V step (p2 held 500 ns) | 0.99977 | | 0.99998 | V | as above | extracted |
| Main loop time constant, ±12.5 mV step | 6.40 | 8.74 (85 C) | 9.66 | ns | as above | extracted |
| Doublet time constant over the main loop's | 0.164 | 0.189 (85 C) | 0.317 | | as above | extracted |
| Amplifier DC gain over ±0.7 V output | 105.8 | 115.2 (85 C) | 123.1 | dB | as above | extracted |
| Amplifier DC gain at ±1.0 V output | 91.2 | 111.4 | 111.4 | dB | tt, ss and ff at their own temperature | extracted (model testbench) |
| Main loop phase margin | 88.0 | 88.8 (85 C) | 91.4 | deg | as above | extracted |
| Common-mode loop phase margin | 78.6 | 86.3 (85 C) | 88.0 | deg | as above | extracted |
| Boost loop phase margin, lower of the two | 59.7 | 63.0 (85 C) | 64.3 | deg | as above | extracted |
| Boost amplifiers' own common-mode loops, lower of the two | 71.2 | 73.0 (85 C) | 74.2 | deg | as above | extracted |
| Input-referred noise, .noise estimate with kT/C | 111.0 | 116.4 | 124.6 | uV rms | tt, ss, ff at 85 C | extracted |
| The same without the extracted wiring between each sampling unit's plates | 112.4 | 118.1 | 126.6 | uV rms | tt, ss, ff at 85 C | extracted |
| Offset before trim | 0.012 | | 4.82 | mV | 90 mismatch samples, tt, ss, ff | extracted |
| Offset after trim, 27 C and 1.8 V | 0.0004 | | 0.44 | mV | 90 samples | extracted |
| Offset with the same code at the corner's supply and temperature | 0.006 | | 0.94 | mV | 90 samples | extracted |
| Trim step, from code 0 to +15 and to −15 | 0.78 | | 0.95 | mV a code | 90 samples | extracted |
| Trim range, the smaller of the two sides | 11.7 | | 14.2 | mV | 90 samples | extracted |
| Power, clocks running | | 1.89 | | mW | tt, 1.8 V | extracted |
| Output common mode after power-up and after enable, error against vcmo | 5.3 | 5.5 | 6.8 | mV | tt, ss, ff | extracted |
| Bias branch error after a slow supply ramp and after enable | 1.55 | 1.55 | 3.1 | % | tt, ss, ff | extracted |
| Model against transistors, output 90 ns after clk2 rises, ±1.0 V steps | 0.0004 | 0.0016 | 0.0146 | %FS | tt, ss, ff | model |
| SNDR of the model, −1 dBFS sine, 4096 samples | 58.9 | 60.3 | 61.4 | dB | tt, ss, ff | model |

The DC gain at ±1.0 V comes from the gain testbench run inside the model testbench at the three corners (tt 111.4 dB, ss 91.2 dB, ff 105.9 dB).

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the amplifying phase is held and its output noise from .noise (1 kHz to 1 GHz) is divided by 4 and combined with 2kT/Cs of the sampling capacitors. At ff and 85 C the kT/C part is 91.6 uV and the amplifier adds 84.4 uV. The extraction counts the met4 over each MIM unit's top plate as overlap to its bottom plate, which the top plate shields in silicon, so the extracted Cs reads about 4.6 % high. The second noise row leaves every extracted capacitor between a sampling unit's plates out of the top-plate capacitance, a bound from above, with a kT/C part of 94.3 uV at ff and 85 C.

## Timing and start-up

The clock generator makes p1, p1e and p2 from clk1 and clk2 with transistor-level gates. The figures below are read at vdd/2 in the fourth period of the clocks testbench, with 95 ns phases, on the extracted stage (`make characterize` on the clone of the CI run of commit 9d5e03a).

| Characteristic | tt | ss | ff | Unit |
|---|---|---|---|---|
| p1e falls before p1 | 0.86 | 1.15 | 0.68 | ns |
| p1 falling to p2 rising | 4.07 | 3.77 | 4.27 | ns |
| p2 falling to p1 rising | 5.84 | 6.17 | 5.64 | ns |
| p1 high | 95.01 | 94.97 | 95.03 | ns |
| p2 high | 95.08 | 95.09 | 95.06 | ns |
| Start-up after power-up | 0.90 | see below | 0.90 | us |
| Start-up after en rises | 2.39 | see below | 2.39 | us |

When clk2 rises less than about 3.5 ns after clk1 falls at ss (less at tt and ff), p2 waits for p1 to be released: with both clocks high for 100 ns (complementary) p2 rises 3.14 ns after clk2 at tt, 4.15 ns at ss and 2.49 ns at ff, and with 97.5 ns phases 0.61, 1.64 and 0.42 ns, each at 85 C (settlegap testbench in the CI run of commit 9d5e03a). The settling rows count from clk2 and hold over that whole range.

Start-up is counted from the supply's 90 % point, or from en's rising edge, to the first end of p2 from which the output common mode stays within 5 mV of vcmo and the differential output within 1 mV of its settled value at the end of every p2 to the end of the run, at least ten p2 ends in all. The supply ramps over 5 us with the clocks running, and the reference current is a source that falls to zero over the last 0.2 V below the supply. Start-up times are whole periods of 200 ns. Since the bias generator holds cmc and the cascode gates at the rails while en is low (see standby), start-up after en rises takes longer than after power-up. At ss the drawn stage's output common mode settles 5.0 mV from vcmo, at the edge of the 5 mV window that this count uses, and the count refuses the run, so no start-up time is given there; the startup_cm row holds it to 25 mV (6.8 mV at ss in the sign-off run).

## Standby

With en low every bias current is off and p1, p1e and p2 are low, so the sampling switches are open and the inputs see only the switches' junctions. The bias generator holds cmc, bnp and bnn at ground and bpp and bpn at vdd, which turns the amplifier's steering devices and cascodes off, and it holds vcmo at vdd. The figures below are read with the clocks running and a 0.2 V differential sine at 1.25 MHz on the inputs, after 1.55 us with en high (standby testbench in the CI run of commit 9d5e03a, rows standby_current, standby_phases and standby_input).

| Characteristic | tt | ss | ff | Unit |
|---|---|---|---|---|
| Supply current with en low, clocks running | 0.074 | 0.054 | 1.69 | uA |
| Highest level of p1, p1e and p2 with en low | 0.0004 | 0.0003 | 0.062 | mV |
| Largest input current with en low | 0.045 | 0.047 | 0.044 | uA |

The supply current excludes iref and is the mean over the last three periods of 8.45 us with en low. At ff it is then 0.4 % below the three periods before, and at tt and ss about 8 % below, so at tt and ss it is still falling slowly. A stage that starts with en low, from a DC operating point, draws 0.0083 uA at tt and 1.51 uA at ff (enable testbench, `make characterize` on the clone of the CI run of commit 9d5e03a); at ss the same run gave no figures, because its start-up count refused the run as above.

## Offset trim

The trim DAC steers binary-weighted currents of 1, 2, 4 and 8 units into foldp or foldn, by the sign bit, and shifts the input-referred offset by about 0.8 mV a code. The DAC's transfer at tt with the input shorted is plotted below: 0.846 to 0.850 mV a code, from −12.71 mV at code −15 to +12.72 mV at code +15 (`make characterize` on the clone of the CI run of commit 9d5e03a, nominal devices).

Production test trims once at 27 C and 1.8 V with kirb/trim.py:

1. Short the inputs at the common mode, enable the stage and run the clocks for at least twelve periods.
2. Read the differential output at the end of p2 with trim 00000, as the mean of at least 64 conversions.
3. Write code +15 (01111), wait at least six periods and read the output again, as the mean of at least 64 conversions at the end of p2.
4. The step is the difference over 15 codes. The routine picks the code nearest to cancelling the first reading and writes it in sign-magnitude.

A reading of a single conversion carries the stage's noise into the choice of code: it can pick the wrong code and leave a part above the specification's 0.6 mV after trim.

The routine refuses a reading that is not an ASCII decimal number in volts without a unit (such as -1.25e-3), a reading beyond ±0.2 V, a step that lowers the output, a step outside 0.6 to 1.0 mV a code at the input (2.4 to 4.0 mV at the output, judged to 0.1 uV), and a part whose nearest code lies beyond ±15. A refused part is not trimmed, and its refusal names the reason (reading, step or range). Note that a dead bit 0 or 1 leaves the step inside the window, so the two readings cannot find it.

`make trim-yield` runs the same routine on 10 000 model instances for each corner. Each instance's offset and DAC step are drawn from the spread of the 90 mismatch samples of a sign-off run, the tester's reading is the mean of 64 conversions with the model's noise, and the drift of the offset from 27 C and 1.8 V to the corner's supply and temperature is a least-squares fit over that corner's samples. A refused instance counts against the yield, and the refusals are printed by reason.

On the CI run of commit 9d5e03a (`make trim-yield` with that run's folder):

| Corner | Trimmed at 27 C ≤ 0.6 mV | Same code at the corner ≤ 2.5 mV | Refused | Worst trimmed | Worst at the corner |
|---|---|---|---|---|---|
| tt | 100 % | 100 % | 0 | 0.479 mV | 0.479 mV |
| ss | 100 % | 100 % | 0 | 0.480 mV | 1.659 mV |
| ff | 100 % | 100 % | 0 | 0.486 mV | 1.646 mV |

The trimmed offset is at most half a step plus the reading's noise, so its worst case follows the largest step drawn. The samples' own DAC steps depart from a straight line by up to 0.025 mV, which the model's linear DAC does not carry.

## Model

kirb/model.py gives the output of one conversion from the charge on the top plates, cs·vin = cf·vout + (cs + cf + cp)·vx, where vx is the amplifier input that holds vout, the integral of 1/A(vout) over the output. The output leaves reset, moves by a small share of the coming output while both phases are low, and then slews at the slew rate until the remaining error is the slew rate times the main time constant. The rest settles as the main exponential, and a share of the step settles with the doublet's time constant. Offset, the trim DAC and the charge-injection pedestal add to the settled output, and each conversion carries kT/C and the amplifier's noise as independent Gaussian terms with a fixed seed.

The model testbench (benches/model.py) makes its own block runs at each corner: the amplifier alone for its DC gain at five output levels, the sampling network alone for cs and cf, the stage in the sampling state for the rest of the top-plate capacitance, the held amplifying phase for .noise, and the settle testbench's stimulus on the stage. From that transient come the main and doublet time constants and the doublet's share (a two-exponential fit of the output's ±12.5 mV steps), the slew rate (the steepest slope of the ±0.7 V steps), and the offset and pedestal (the output and the summing nodes at the end of p2 with the input shorted). The ±1.0 V steps of the same transient are the transistor figures that the model is compared with.

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| cs, cf, rest of the top plate | 2.089, 0.522, 0.697 | 2.346, 0.587, 1.152 | 1.848, 0.462, 0.585 | pF |
| Feedback factor | 0.158 | 0.144 | 0.160 | |
| Lowest DC gain over ±1.0 V | 111.4 | 91.2 | 105.9 | dB |
| Main time constant | 7.81 | 7.98 | 8.06 | ns |
| Doublet time constant, share of the step | 1.36, 4.5 % | 2.53, 10.8 % | 1.86, 3.5 % | ns |
| Slew rate | 74.7 | 74.6 | 71.0 | V/us |
| Delay from clk2 rising | 1.38 | 1.65 | 1.25 | ns |
| Charge-injection pedestal at the output | −20.9 | −18.3 | −24.3 | uV |
| kT/C and amplifier noise at the input | 79.3, 69.9 | 72.0, 60.4 | 91.6, 84.4 | uV rms |
| Output 90 ns after clk2 rises, +1.0 V step: transistors, model | 0.999804, 0.999781 | 0.999956, 0.999752 | 0.999743, 0.999737 | V |

The nominal corners carry no mismatch, so the offset reads below 0.1 uV, and the pedestal is what the drawn sampling network and clock generator inject as p2 opens. The extracted cs and cf include the MIM overlap described under noise, and their ratio is 3.9994 at ss. There the transistors' +1.0 V step ends 0.20 mV above the model's, because the model does not carry the part of the charge injection that follows the signal (doc/failures.md, model agreement lost to a slow p1e edge), and that sets the agreement row's worst figure. The model holds the gain between its five points by interpolating 1/A, which overstates the gain error at ss, where the gain falls to 91.2 dB at ±1.0 V. The doublet's share comes from a small step, so a slow doublet that a large step excites harder is not carried in full.

## Plots

Settling error of the +1.0 V step against time after clk2 rises at tt, ss and ff, 85 C, with 95 ns phases (settle testbench, extracted stage):

![settling](plots/settle.png)

Loop gain and phase of the main differential loop in the amplifying phase (loops testbench, extracted stage):

![loop gain](plots/loop.png)

Output noise density in the held amplifying phase (noise testbench, extracted stage):

![noise](plots/noise.png)

Offset before and after trim, 90 mismatch samples (offset testbench, extracted stage):

![offset](plots/offset.png)

Trim DAC transfer at tt, input shorted (`make characterize`, extracted stage):

![trim dac](plots/dac.png)

Output spectrum of the model at tt, a −1 dBFS sine at 1.26 MHz over 4096 conversions, SNDR 60.3 dB (model testbench):

![model spectrum](plots/spectrum.png)

Every drawn block, from left to right kirb_ota, kirb_sampler, kirb_cmfb, kirb_bias, kirb_trimdac and kirb_clkgen (`make layout-png`):

![layout](kirb_layout.png)

doc/plots.py draws every plot above except the layout from a sign-off run's folder and the characterisation folder (`make plots`). The plots in this document come from the CI run of commit 9d5e03a and `make characterize` on its clone, and the settling plot's time runs from clk2 crossing vdd/2.

## Open items

These items stay open in signoff/pending:

| Item | Status |
|---|---|
| Settling in 70 ns (stretch) | 0.165 % at ss and 85 C against 0.05 %, with every block extracted. The 1.75 pF load on each output that holds the noise row at ff sets the main time constant there. On the core alone 1.5 pF gave 0.074 %, but the row needs about 1.28 pF, where the noise row fails at ff, 1.7 V, 85 C with low R and C. |
| 5 % noise margin (own aim) | 124.6 uV at ff and 85 C with every block extracted (126.6 uV without the plate-to-plate wiring), and 126.0 uV at ff, 1.7 V, 85 C with low R and C (noise testbench at that crossing on commit 9d5e03a), against 123.5 uV. A larger load meets it but fails the 90 ns settling rows at ss and 85 C. |
| Doublet ratio on mismatch samples at the crossings | Every mismatch sample of `make crossings` gives a figure, but two of the ten read a doublet ratio above 1.0 from the output's two-exponential fit, with terms of 7.9 and 18.2 ns that neither boost loop shows on its own nets. The doublet row is judged without mismatch. |
| Hard macro | Every block is drawn, extracted and signed off on its own, and the stage is simulated from their extracted netlists. The blocks are not yet assembled into the macro, which has no layout, LEF or pin map of its own. |
| Input tracking time constant of the drawn sampler (stretch) | 4.81 to 6.12 ns against the 5 ns aimed for, 15 time constants within p1 at the worst corner. |
| MIM overlap in the extraction | The extraction counts the met4 over each MIM unit's top plate as overlap to its bottom plate, about 4.6 % of the unit, which the top plate shields in silicon. The noise figures are also given without that wiring. |
| Gain 8 and correlated double sampling | Not built yet. |

# KIRB

KIRB is a fully differential switched-capacitor gain stage for the shared readout chain of a CMOS image sensor, on SKY130 (sky130_fd_pr, 1.8 V devices). It samples the column buffer's differential output on 2 pF per side and transfers the charge onto 0.5 pF, for a gain of +4 at 5 MS/s, and drives the 1 pF sampling load of the sensor's ADC. The main amplifier is a gain-boosted folded cascode with a PMOS input pair. Offset is trimmed once in production test through a 5-bit current DAC on the folding nodes.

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

In p1 the bottom plates of Cs track the input, the top plates sit at vcmi and the outputs are shorted together. p1e opens the top-plate switches about 1 ns before p1 opens the input switches, so the charge that is held does not depend on the signal. In p2 the bottom plates are shorted together and the charge of Cs moves onto Cf, so voutp − voutn = +4 (vinp − vinn). The ADC samples the output at the end of p2.

## Results

Figures from `signoff run signoff/kirb.toml` in the CI run of commit 9d5e03a, at the three corners of the specification: tt (1.8 V, 27 C), ss (1.7 V, −20 C, high R and C) and ff (1.9 V, 85 C, low R and C), each also at −20 C and 85 C where the row asks. Every row simulates every block from its extracted layout: kirb_ota with both boost amplifiers, kirb_sampler, kirb_cmfb, kirb_bias, kirb_trimdac and kirb_clkgen. Only the wiring between the blocks, which the macro's assembly will draw, is still ideal. `make characterize`, `make plots` and `make trim-yield` were run on the clone of that CI run. In that run every row of the specification and every own row passed, apart from the stretch row settle_70ns, the fault check caught all four faults of signoff/kirb.toml, and every configuration ended SIGNOFF PASS. The own rows after settle_final hold what the specification's block descriptions and the design review ask for.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt | ≤ 0.5 %FS | 0.0076 %FS | tt | extracted | met |
| function | ≤ 0.5 %FS | 0.0109 %FS | ff | extracted | met |
| function_incm (0.5, 1.1, 1.3 V input common mode) | ≤ 0.5 %FS | 0.0090 %FS | ss, 0.5 V | extracted | met |
| settle: a 1.0 V differential output step within 0.05 % of its final value 90 ns after clk2 rises | ≤ 0.05 % | 0.0287 % | ss, 85 C | extracted | met |
| settle_70ns (stretch) | ≤ 0.05 % | 0.165 % | ss, 85 C | extracted | missed, 0.059 % at tt and 85 C |
| doublet | ≤ 1.0 | 0.317 | ss, −20 C | extracted | met |
| gain | ≥ 85 dB | 105.8 dB | ss, −20 C | extracted | met |
| phase_margin | ≥ 60° | 88.0° | ff, 85 C | extracted | met |
| cm_phase_margin | ≥ 45° | 78.6° | ss, −20 C | extracted | met |
| boost_phase_margin | ≥ 45° | 59.7° | ff, −20 C | extracted | met |
| startup_cm | ≤ 25 mV | 6.8 mV | ss | extracted | met |
| startup_bias | ≤ 20 % | 3.1 % | ss | extracted | met |
| noise (85 C) | ≤ 130 uV | 124.6 uV | ff | extracted | met |
| offset_trimmed (30 samples a corner) | ≤ 0.6 mV | 0.44 mV | tt, sample 30 | extracted | met |
| offset_corner (30 samples a corner) | ≤ 2.5 mV | 0.94 mV | ss, sample 6 | extracted | met |
| offset_untrimmed (stretch) | reported | 0.012 to 4.82 mV over the 90 samples | ss, sample 27 | extracted | reported |
| power | ≤ 2.5 mW | 1.89 mW | tt | extracted | met |
| model_agreement | ≤ 0.02 %FS | 0.015 %FS | ss | model against the extracted stage | met |
| model_sndr (stretch) | ≥ 58 dB | 58.9 dB | ff | model | met |
| settle_final (own row) | 1.0 V ± 1 % | 0.99977 to 0.99998 V | | extracted | met |
| settle_gap (own row, the settle row's steps with clk1 and clk2 each high for 97.5 ns and for 100 ns, 90 ns after clk2 rises, −20 C and 85 C) | ≤ 0.05 % | 0.0383 % | ss, 85 C, 100 ns | extracted | met |
| cm_step (own row, input common mode stepped to 1.3 V and 0.5 V) | ≤ 140 uV | 1.61 uV | ff | extracted | met |
| noise_bound (own row, 85 C, the noise row without the plate-to-plate wiring) | ≤ 130 uV | 126.6 uV | ff | extracted | met |
| dac_step (own row, 90 samples, codes 0 and +15) | 0.6 to 1.0 mV | 0.78 to 0.94 mV | ff, sample 11 | extracted | met |
| dac_step_neg (own row, 90 samples, codes 0 and −15) | 0.6 to 1.0 mV | 0.78 to 0.95 mV | ff, sample 11 | extracted | met |
| dac_span (own row, 90 samples, the smaller side) | ≥ 10 mV | 11.7 to 14.2 mV | ss, sample 7 | extracted | met |
| standby_current (own row, en low after en high, clocks running) | ≤ 3 uA | 1.69 uA | ff | extracted | met |
| standby_phases (own row, highest of p1, p1e and p2 with en low) | ≤ 0.1 V | 0.062 mV | ff | extracted | met |
| standby_input (own row, input current with en low) | ≤ 0.2 uA | 0.047 uA | ss | extracted | met |
| boost_cm_phase_margin (own row, −20 C and 85 C) | ≥ 45° | 71.2° | tt, −20 C | extracted | met |

The fault check of that run planted four faults, each a patch on a copy of the project that the run then drew and extracted again, and each failed a row: request1 left on NOR(clk1, enb) failed standby_phases (1.9 V at ff), the p2 release detector fed from p1 failed function_tt (2.49 %FS), crossed CMFB refresh references failed settle (0.296 % at ff and 85 C), and boostp's compensation at ten times its size failed doublet (1.50 to 1.80).

The settle row keeps 43 % of margin at ss and 85 C (0.0287 %), and settle_gap 23 % there with complementary clocks (0.0383 %), where p2 rises 4.15 ns after clk2, against 1.64 ns with 97.5 ns phases (settlegap testbench). With 2 pF of load on each output and the clock generator's former delays, the same step read 0.0486 % with 95 ns phases and 0.0735 % with complementary clocks (doc/failures.md). The noise row holds 4.2 % under its limit at ff and 85 C, and 2.6 % without the plate-to-plate wiring. Its kT/C term is 91.6 uV there, with 2.90 pF of top-plate capacitance, and the amplifier adds 84.4 uV. Without the plate-to-plate wiring the kT/C term is 94.3 uV. The DAC step reaches 0.95 mV at ff against 1.0 mV: the drawn DAC's unit is 4.5 % stronger at ff than its schematic (the DAC's own testbench), because its 1.55 um fingers fall in another model bin than the schematic's 3.1 um units. doc/datasheet.md gives every figure with its minimum, typical and maximum, and the timing, start-up and trim figures that no row gates.

## Amplifier

The PMOS pair (200 um a side at L = 0.25 um, drawn as 32 fingers of 6.25 um) takes 400 uA from its tail and folds into NMOS sinks of 400 uA a side, so neither cascode turns off while the pair slews. The PMOS sources carry 200 uA a side. kirb_boostn holds the folding nodes near 0.26 V through the NMOS cascode gates, and kirb_boostp holds the upper folding nodes at vdd − 0.21 V through the PMOS cascode gates. Each boost amplifier is a small folded cascode with its own common-mode loop and a MIM capacitor on each output that sets its unity-gain frequency between 50 and 100 MHz. A switched-capacitor CMFB drives 40 % of the sink current through cmc. Each output carries 1.75 pF of MIM inside the macro, which trades spare settling time for a lower noise bandwidth.

| Block | Current (operating point of benches/p2hold.cir at tt, 27 C, commit 6d075e3) |
|---|---|
| kirb_ota (main branches) | 800 uA |
| kirb_boostn | 37 uA |
| kirb_boostp | 50 uA |
| kirb_bias (with iref, the vcmo divider and the DAC reference) | 130 uA |
| whole stage, clocks running (stage testbench at tt, the CI run of commit bd15308) | 1.05 mA, 1.89 mW |

kirb_bias mirrors iref into replicas of every bias line. vbp and vbn are low-voltage cascode diodes whose cascodes hold a replica folding node at the level of the real one. vcp comes from a diode on a res_high_po resistor of 0.22 V and vcn from one of 33.8 kΩ, which puts the folding nodes at 0.26 to 0.27 V and keeps the sinks clear of triode, where their noise rises. vcmi comes from a replica of one pair finger's Vsg below a 0.37 V drop, so the tail keeps 0.31 to 0.39 V over the corners (gain testbench, the CI run of commit bd15308). The vbp diode and the branches that copy it are drawn in 10 um fingers, the finger width of the drawn sources and tail, because a 10 um pfet at L = 1 um carries 5.4 % more current per micron than a 200 um one. The vbn diode is 15 um wide against the 10 um fingers of the sinks, and an nfet at L = 2 um carries 0.39 % more current per micron at 15 um than at 10 um (`make widths`, single devices at tt and 27 C).

## Layout

![every drawn block](doc/kirb_layout.png)

Every block is drawn by a short Magic script of its own under layout/, which places the PDK's device generators and MIM units in rows about a vertical axis and wires them by hand. layout/kirb_draw.tcl holds the drawing procedures that the scripts share: a row of generator cells with its gate tracks above and its source, drain and bulk tracks below on met3, a row of MIM units, met4 columns in the channels on either side, and the port labels. `make layout` writes build/gds/BLOCK.gds for each block, `make extract` runs `signoff extract` on each, and `make layout-png` draws the sheet above with KLayout, from left to right in the order of the table. The sizes are those of the GDS that `make layout` wrote on commit 9d5e03a.

| Block | Size (um) | Area (um²) | What the layout holds | Ports |
|---|---|---|---|---|
| kirb_ota | 96.7 x 339.0 | 32 775 | input pair in two rows ABBA ABBA over BAAB BAAB; sources, tail, sinks and steering interdigitated; every row drawn as its own mirror image with p and n exchanged | left and right columns, half way up |
| kirb_sampler | 112.5 x 167.6 | 18 849 | 10 active 0.5 pF units in five rows of two, the Cs units of both sides about one centroid and Cf in the middle row, in a ring of 18 dummies; top plates on met4 buses clear of the input and clock wires; mirrored switches below the array | vinn and vinp south, topn, voutp, voutn and topp north, clocks and vcmi west |
| kirb_cmfb | 73.1 x 51.2 | 3 741 | Cc and Cr of both sides mirrored in one row, the p1 and p2 switch of each plate side by side below them | voutp, voutn and cmc south, vcmo, cmref and clocks west |
| kirb_bias | 110.3 x 207.6 | 22 903 | vbp diode, vbn branch and cmref branch in one diffusion of 10 um fingers, interleaved; vcmo divider halves as two units each, a b b a between dummies; vcn resistor between dummies; MIM decoupling | iref and en west, bias lines east, ibdac south |
| kirb_trimdac | 325.3 x 37.5 | 12 203 | the 15 unit sources as 30 fingers of 1.55 um in one common-centroid row (3 3 3 2 3 2 1 0 1 2 3 2 3 3 3) with a dummy finger at each end, the reference diode at both ends, steering switches beside the row | trim4 to trim0 west, foldp and foldn east, ibdac north |
| kirb_clkgen | 45.4 x 118.8 | 5 400 | the gates in rows of single-finger cells, inner nets joined by met4 jumpers among their own stubs to keep the delay line's nodes light | clk1, clk2 and en west, the six phases east |

The ports of each block face the neighbour that the macro's floorplan gives it: on the vertical axis from south to north the sampler, the core and the common-mode feedback, and west of them from south to north the clock generator, the trim DAC and the bias, with the macro's clock, enable, trim and reference pins on the west edge, the inputs on the south edge and the outputs on the north edge. The trim DAC's single row is 325 um long, wider than the floorplan's west column, which the assembly must place.

Each block has its own configuration, signoff/BLOCK.toml, of kind analog, with its own limits in signoff/BLOCK.limits.toml and corners tt, ss and ff. `signoff run signoff/BLOCK.toml` judges DRC with the PDK's KLayout deck on one thread and with Magic's full rules, LVS with netgen, a capacitance-only extraction, and the block's own rows on its extracted netlist, with its neighbours as schematics around it. kirb_ota's fault check plants the inner p-side cascode unit gated from the n-side boost output, and kirb_sampler's a Cs unit's top plate joined to the other side's bus; LVS fails on each.

In the CI run of commit 9d5e03a every block's configuration ended SIGNOFF PASS, with zero DRC errors in both decks and an LVS match:

| Configuration | Row | Limit | Worst | Where | Range over tt, ss and ff |
|---|---|---|---|---|---|
| kirb_ota | gain over ±0.7 V | ≥ 85 dB | 105.2 dB | ss | 105.2 to 119.6 dB |
| kirb_sampler | charge gain Cs/Cf of each side, 10 mismatch samples a corner | 3.992 to 4.008 | 3.9963 | ss, sample 7 | 3.9963 to 4.0013 |
| kirb_sampler | input tracking time constant through 2 kΩ (stretch) | ≤ 5 ns | 6.12 ns | ss | 4.81 to 6.12 ns, missed at tt and ss |
| kirb_cmfb | settled cmc against cmref, outputs at ±0.5 V differential | ≤ 5 mV | 0.72 mV | ss | 0.04 to 0.72 mV |
| kirb_cmfb | change of cmc over the last five of 60 periods | ≤ 500 uV | 2.3 uV | tt | 1.1 to 2.3 uV |
| kirb_bias | largest error of ibdac, vcmo and the replica levels after a 50 us ramp and after enable, 10 mismatch samples a corner | ≤ 20 % | 14.8 % | ss, sample 8 | 3.0 to 14.8 % |
| kirb_trimdac | output current a code, 10 mismatch samples a corner | 1.16 to 1.94 uA | 1.34 uA | ss, sample 4 | 1.34 to 1.71 uA |
| kirb_trimdac | largest error of a code from the line through codes 0 and +15 | ≤ 0.125 LSB | 0.035 LSB | ss, sample 8 | 0.009 to 0.035 LSB |
| kirb_clkgen | p1e falling before p1 falls, 95 and 100 ns phases | ≥ 0.5 ns | 0.64 ns | ff | 0.64 to 1.08 ns |
| kirb_clkgen | p1e falling before p1b rises, 95 and 100 ns phases | ≥ 0.5 ns | 0.79 ns | ff | 0.79 to 1.29 ns |
| kirb_clkgen | non-overlap, p1 to p2, 95 and 100 ns phases | ≥ 1 ns | 1.16 ns | ff, 100 ns | 1.16 to 4.15 ns |
| kirb_clkgen | non-overlap, p2 to p1, 95 and 100 ns phases | ≥ 1 ns | 1.78 ns | ff, 100 ns | 1.78 to 4.79 ns |
| kirb_clkgen | clk2 to p2, 95 ns phases | ≤ 3 ns | 0.69 ns | ss | 0.40 to 0.69 ns |

Each block's testbench drives it from its neighbours' schematics and loads it with its next stage: the clock generator with the sampler and the common-mode feedback, the common-mode feedback with the clock generator, the bias and the core's two steering gates, the sampler with the bias on vcmi, the DAC with the bias on ibdac, the bias with capacitors for the core's gates and the DAC. The clock generator's delay line and guards take part of their delay from the drawn wiring, 5.2 to 6.5 fF on each of their nodes (extracted kirb_clkgen of commit 9d5e03a): p1e falls 0.64 to 1.08 ns before p1 on the drawn block, against 0.30 ns at ff on the schematic, which carries no wire loads (clocks testbench with --schematic on the tree of commit 9d5e03a). The delay line and the guard from p1 to p2 are kept short, because with complementary clocks p2 waits for them: at ff they leave 0.64 ns against the 0.5 ns asked of p1e's lead and 1.16 ns against the 1 ns asked between the phases. The p1e driver is twice the first design's so that p1e still falls fast (doc/failures.md).

signoff/kirb.toml lists every leaf block with its layout, so every row of the stage runs on extracted netlists only, and no estimated wire load is left in spice/. kirb_boostn and kirb_boostp are drawn inside kirb_ota, whose extracted netlist is flat. `make extract` joins the fingers of each transistor of the core (kirb/netlist.py) into one instance with m and mult set to the finger count and the mean source and drain areas, so the totals are kept and the PDK's mismatch sees the whole gate area. `make joined` runs the stage testbench at tt on both. On commit 68043aa it gave the same error at every input common mode to the five printed digits, and offsets that differ by at most 0.7 nV at the input, in 73.6 s of CPU time on the joined netlist against 140.2 s on the per-finger one.

Magic's extraction counts the met4 over each MIM unit's top plate as overlap to its met3 bottom plate (84 aF/um² in the PDK's Magic rules, 23 fF for each 0.5 pF unit in the extracted kirb_sampler), which the top plate shields in silicon. The extracted Cs and Cf therefore read about 4.6 % high and the kT/C term about 3 % low (91.6 against 94.3 uV at ff and 85 C in the CI run of commit 9d5e03a). The noise testbench prints a bound beside the row's figure, with every extracted capacitor between a sampling unit's plates left out of the top-plate capacitance, and the own row noise_bound holds it to the noise limit. The item stands in signoff/pending as a 'tool:' row.

## Common-mode step

The common-mode step testbench (benches/cmstep.sp) drives both inputs from one source through their 2 kΩ resistors and steps it at the start of p1, from 0.9 V to 1.3 V after nine periods and to 0.5 V four periods later, the ends of the input common-mode range. cm_step_uv is the largest change of the differential output at the end of p2 against the last period before the first step. cm_trace_uv is the largest distance of the differential output from its value at the end of p2, from 40 ns after the clk2 edge to the end of p2, over the same periods: the slow trace that the common-mode loop's settling leaves on the difference signal.

| Corner | cm_step_uv, extracted | cm_step_uv, schematic | cm_trace_uv, extracted | cm_trace_uv, schematic |
|---|---|---|---|---|
| tt | 1.43 | 2.32 | 2.24 | 0.24 |
| ss | 0.98 | 1.50 | 1.28 | 0.14 |
| ff | 1.61 | 4.25 | 3.70 | 0.23 |

The extracted figures come from the CI run of commit 9d5e03a and the schematic ones from `signoff sim signoff/kirb.toml cmstep --schematic` on the clone of that run. The output common mode leaves vcmo by up to 33 mV at the first p2 end after the step to 1.3 V and is back within 9 mV a period later (tt, same run). The bottom plates reject the input's common mode only as far as the two halves of the drawn sampler see their surroundings alike. In the sampler's first drawing the top plates' capacitance to vss and vcmi and the bottom plates' to vdd differed by up to 2.7 fF between the halves, and the row read 211 to 364 uV. The halves now agree within 0.03 fF on every pair of nets but the outputs' to vdd, and a 0.4 V step of the input common mode moves the output by 1 to 2 uV (doc/failures.md). The trace within p2 came mostly from the drawn core, whose nets' capacitances to the common-mode nets and the rails differed by 4 to 5 fF between the halves. Drawn again with every row its own mirror image, the core leaves 0.27 uV 30 ns into p2 at tt, against 0.64 uV before and 0.06 uV on the schematic, with only the core extracted. With every block drawn, the difference signal in p2 also carries the settling of the pedestal that the drawn sampling network and clock generator inject as p2 opens (−18 to −24 uV at the output, model testbench), so cm_trace_uv reads 1.3 to 3.7 uV. The settle testbench still combines two small steps of opposite sign to cancel what is common to both.

## Doublet

The settle testbench ends with a +12.5 mV and a −12.5 mV input step, which never slew. Half the difference of the two responses keeps the step and cancels the slow trace of the common-mode loops that the drawn core's asymmetry leaves on every difference signal. The doublet row fits the output's response to two exponentials from the end of the charge transfer, where the folding-node difference peaks, and divides the doublet's time constant by the main loop's. Beside it, each boost loop's own doublet is fitted on the nets it holds, boostn's on the folding nodes (foldp − foldn) and boostp's on the upper folding nodes (upp − upn), each as a main term, a doublet and a slow term. The boost loops' and the main loop's unity-gain frequencies come from the loops testbench of the same run. When the smaller of the output's two terms carries more than a quarter of the small step, the output cannot tell which is the main loop, and the slower term is taken for the doublet. When the output shows no second term above the fit floor, the row reads the slower of the two boost loops' doublets over the output's single time constant, and doublet_from_loops is 1. Every net shares the circuit's poles, but this reading is not a proven bound. At ss and −20 C the output's own doublet (2.53 ns) is slower than both loops' (1.71 and 2.40 ns). The settle testbench refuses a run in which a ±1.0 V or ±0.7 V step ends more than 1 % from its level, after the output with no input is subtracted.

The table gives the settle and loops testbenches of the CI run of commit 9d5e03a, every block extracted.

| Corner | tau_main | 1/(2π f) of the main loop | tau_doublet (output) | doublet share | boostn doublet | 1/(2π f) of boostn | boostp doublet | 1/(2π f) of boostp | doublet_ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt, −20 C | 6.95 ns | 6.96 ns | 1.14 ns | 4.3 % | 1.65 ns | 1.81 ns | 1.69 ns | 2.40 ns | 0.164 |
| tt, 85 C | 8.74 ns | 8.82 ns | 1.66 ns | 3.7 % | 2.00 ns | 2.40 ns | 2.19 ns | 3.02 ns | 0.189 |
| ss, −20 C | 7.98 ns | 7.43 ns | 2.53 ns | 10.5 % | 1.71 ns | 1.95 ns | 2.40 ns | 2.67 ns | 0.317 |
| ss, 85 C | 9.66 ns | 9.46 ns | 1.95 ns | 5.6 % | 2.02 ns | 2.54 ns | 2.27 ns | 3.24 ns | 0.202 |
| ff, −20 C | 6.40 ns | 6.50 ns | 1.23 ns | 3.9 % | 1.70 ns | 1.71 ns | 1.54 ns | 2.25 ns | 0.192 |
| ff, 85 C | 8.06 ns | 8.25 ns | 1.86 ns | 3.2 % | 2.04 ns | 2.32 ns | 2.11 ns | 2.92 ns | 0.230 |

The doublet on the output sits at 1.1 to 2.5 ns. It is faster than both boost loops' own doublets at five of the six points, and slower than both at ss and −20 C, where it also carries the largest share of the step. The main time constant agrees with 1/(2π f) of the main loop within 8 %, and the 1.75 pF load on each output makes every main time constant 6 to 7 % shorter than with 2 pF (CI run of commit 0a7e417). The fourth planted fault draws boostp's compensation at ten times its size. Its doublet then reaches well beyond the main loop, and the row reads 1.50 to 1.80 at the six points (fault check of the CI run of commit 9d5e03a).

## Model

kirb/model.py is a model of one conversion. The settled output follows from the charge on the top plates, cs·vin = cf·vout + (cs + cf + cp)·vx, with vx the amplifier input that holds vout, the integral of 1/A over the output. The output leaves reset, moves by a small share of the coming output while both phases are low, slews until the remaining error is the slew rate times the main time constant, and then settles as the main exponential, with a share of the step settling at the doublet's time constant. Offset, the trim DAC and the charge-injection pedestal add to the settled output, and each conversion carries kT/C and the amplifier's .noise estimate as independent Gaussian terms with a fixed seed.

The model testbench (benches/model.py) takes every parameter from its own block runs at the corner: the amplifier alone for its DC gain at five output levels, the sampling network alone for cs and cf, the stage in the sampling state for the rest of the top plate, the held amplifying phase for .noise, and one transient of the settle testbench's stimulus. In that transient the ±12.5 mV steps give the main and doublet time constants, the doublet's share and the delay, the ±0.7 V steps the slew rate, and the shorted-input periods the offset and pedestal. The model's output 90 ns after clk2 rises is compared with the transistors' on the ±1.0 V steps of the same transient, and a −1 dBFS sine of 4096 conversions gives the model's SNDR and spectrum.

The model testbench of the CI run of commit 9d5e03a gave:

| Corner | main, doublet time constant | doublet share | slew rate | noise (kT/C, amplifier) | transistors, model at 90 ns (+1.0 V step) | agreement | SNDR |
|---|---|---|---|---|---|---|---|
| tt | 7.81 ns, 1.36 ns | 4.5 % | 74.7 V/us | 79.3 uV, 69.9 uV | 0.999804 V, 0.999781 V | 0.0016 %FS | 60.3 dB |
| ss | 7.98 ns, 2.53 ns | 10.8 % | 74.6 V/us | 72.0 uV, 60.4 uV | 0.999956 V, 0.999752 V | 0.0146 %FS | 61.4 dB |
| ff | 8.06 ns, 1.86 ns | 3.5 % | 71.0 V/us | 91.6 uV, 84.4 uV | 0.999743 V, 0.999737 V | 0.0004 %FS | 58.9 dB |

At ss the transistors' step ends 0.20 mV above the model's. The model takes its gain from the sampling network's capacitors and carries the charge injection as a pedestal only, and the part of the injection that follows the signal grew with the drawn clock generator's slower p1e edge until the p1e driver was doubled (doc/failures.md).

At 90 ns both exponentials have died away, so the agreement rests on the settled output, and at ss on the gain at ±1.0 V, 91.2 dB, which the model holds between its points by interpolating 1/A. On the planted fault's core the model's doublet time constant moves from 1.45 ns to 13.1 ns at tt, its error at 90 ns from +0.0010 %FS to −0.0029 %FS, and it still agrees with the transistors within 0.0038 %FS (model testbench at tt on a copy of the project with the fault applied, run while commit 2111edd was prepared; not part of a CI run).

## Offset trim

Production test trims the offset once at 27 C and 1.8 V from two readings of the shorted-input output, at code 0 and at code 15. The code is the nearest to cancelling the first reading along the measured step. The routine (kirb/trim.py) refuses a part whose step lies outside 0.6 to 1.0 mV a code at the input or whose code would lie beyond ±15, and a reading that is not an ASCII decimal number in volts, and names the reason; a refused part is not trimmed. A dead bit 0 or 1 leaves the step inside that window, so two readings cannot find it. The offset command reads the differential output as the median of the last three p2 ends, first after twelve periods and then six or seven periods after each code change, and refuses a reading while the output common mode still moves by more than 1 mV a period. After the routine's two readings it also reads code −15, three periods after +15, since only the sign bit changes, so that both halves of the DAC are read. Each sample also reads the trimmed output again four periods later. In the CI run of commit 9d5e03a that later reading agreed within 2.4 uV (tt), 4.5 uV (ss) and 2.4 uV (ff). Over the 90 samples the DAC steps 0.78 to 0.95 mV a code on each side of code 0, and the smaller side spans 11.7 to 14.2 mV. The testbench refuses a reading while the output common mode lies more than 25 mV from vcmo, the specification's start-up limit; at the DAC's ends a mismatch sample's common mode rises by about 9 mV (doc/failures.md).

`make trim-yield` runs the same trim routine on 10 000 model instances a corner, whose offsets and DAC steps are drawn from the spread of a sign-off run's 90 offset samples. The tester's reading is the mean of 64 conversions with the model's noise, and the offset's drift from 27 C and 1.8 V to the corner's supply and temperature is a least-squares fit over that corner's samples, with its residual drawn as noise. A refused instance counts against the yield. On the CI run of commit 9d5e03a no instance was refused and every instance met both offset limits at every corner, with 0.48 to 0.49 mV worst after trim and 1.66 mV worst at a corner (ss).

## Crossings

`make crossings` runs the stage, settle, gain, loops, boostcm, noise, biasramp and offset testbenches once at five crossings outside the sign-off corners, and was last run with only the core drawn, with two mismatch samples, and writes build/crossings-NAME.log. The figures below come from `make crossings` on commit d3ad241: the nominal run of each testbench, with the two samples' figures in brackets for the doublet ratio and the gain, and the range over the two samples in the offset and DAC columns. The DAC step is the smaller and the larger of each sample's steps on both sides of code 0.

| Crossing | function (%FS) | settle 90 ns (%) | settle 70 ns (%) | doublet_ratio | gain (dB) | phase margin (°) | boost margin (°) | boost CM margin (°) | noise (uV) | bias error (%) | trimmed offset (mV) | corner offset (mV) | DAC step (mV) | DAC span (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.7 V, 85 C, high R and C | 0.0061 | 0.0293 | 0.164 | 0.205 (0.199, 0.224) | 109.5 (92.8, 95.5) | 89.9 | 62.8 | 79.9 | 109.7 | 2.8 | 0.02 to 0.32 | 0.10 to 0.11 | 0.76 to 0.81 | 11.4 to 12.1 |
| ff, 1.9 V, −20 C, low R and C | 0.0012 | 0.0002 | 0.003 | 0.187 (0.183, 1.243) | 121.3 (105.2, 106.3) | 88.5 | 57.9 | 79.4 | 101.4 | 2.7 | 0.20 to 0.29 | 0.27 to 0.40 | 0.75 to 0.81 | 11.2 to 12.2 |
| ff, 1.7 V, 85 C, low R and C | 0.0027 | 0.0057 | 0.047 | 0.234 (0.240, 2.205) | 106.0 (89.2, 91.1) | 88.2 | 60.3 | 82.0 | 125.2 | 2.2 | 0.20 to 0.29 | 0.04 to 0.41 | 0.75 to 0.81 | 11.2 to 12.2 |
| ff, 1.7 V, 85 C, high R and C | 0.0053 | 0.0342 | 0.180 | 0.188 (0.187, 0.202) | 113.5 (96.2, 99.2) | 89.1 | 65.2 | 79.3 | 108.2 | 2.2 | 0.13 to 0.29 | 0.08 to 0.24 | 0.74 to 0.80 | 11.1 to 12.0 |
| ss, 1.7 V, −20 C, low R and C | 0.0022 | 0.0003 | 0.005 | 0.220 (0.207, 0.442) | 107.4 (95.6, 97.1) | 90.2 | 55.2 | 81.6 | 106.7 | 5.0 | 0.12 to 0.25 | 0.15 to 0.34 | 0.76 to 0.81 | 11.3 to 12.2 |

Every row that the sign-off corners hold is met at the crossings, and every mismatch sample gives a figure for every row. The only figure refused is tau_fs_ns, the full-scale step's time constant, which no row reads: at ff, 1.7 V, 85 C with low R and C sample 2 and at ss, 1.7 V, −20 C with low R and C sample 2 its tail leaves a single exponential by 10.6 % and 9.1 %. The 70 ns stretch row is missed at both crossings with high R and C, as at ss and 85 C, and the noise row keeps 3.7 % margin at ff, 1.7 V, 85 C with low R and C. Two samples read a doublet ratio above 1.0, which the doublet row would fail: at ff, 1.9 V, −20 C sample 2 the output's second term is 7.92 ns and 2.9 % of the small step against a main loop of 6.37 ns, and at ff, 1.7 V, 85 C with low R and C sample 2 it is 18.2 ns and 0.07 %. Neither boost loop shows a doublet that slow on its own nets in the same runs (1.78 and 2.88 ns, 2.20 and 3.61 ns), and the other sample at each crossing reads 0.18 and 0.24. The fit cannot tell such a term from the boosting doublet. The doublet row is judged without mismatch, and these two samples stand in `signoff/pending` as crossing_doublet. The gain testbench cancels each sample's own offset at the amplifier's inputs; with mismatch the gain over ±0.7 V falls 12 to 17 dB below the nominal run's, to 89.2 dB at worst, 4.2 dB above the row's limit, which is judged without mismatch. The stage testbench with mismatch reads 0.014 to 0.024 %FS, against 0.001 to 0.006 %FS nominal; how much of that is the samples' capacitor mismatch and how much their lower amplifier gain was not separated.

The settlegap testbench with 100 ns phases was run once at four more points on the tree of commit 9d5e03a (`signoff sim` of benches/crossings.toml, and of signoff/kirb.toml at tt with vdd = 1.7 V), every block extracted: 0.0373 % at ff, 1.7 V, 85 C with high R and C, 0.0072 % at ff, 1.7 V, 85 C with low R and C, 0.0005 % at ss, 1.7 V, −20 C with low R and C, and 0.0167 % at tt, 1.7 V, 85 C. The noise testbench read 126.0 uV at ff, 1.7 V, 85 C with low R and C.

`signoff/pending` lists every open item with its reason.

## Set-up

The tools are those of the machine image: ngspice 45 with libngspice, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which the project needs and does not contain. On such a machine these two commands are the whole set-up:

```
make sim     # the stage testbench at the typical corner
make test    # the tests of the measurement, model, netlist, trim and plot code
```

Each first installs the Python packages of requirements.txt (numpy, scipy, pytest, matplotlib) with pip, and `make sim` draws and extracts every block, which every testbench needs. `make signoff` runs `signoff run signoff/kirb.toml`, every row at every corner. On this machine `.ci/run` on a clean clone of commit 9d5e03a, with an empty HOME, took 1799 s wall on 8 cores, and its simulation runs add up to 170 minutes, each run single-threaded and timed from the first to the last file of its run folder. Most of it goes to the 90 offset samples and the settle and settlegap testbenches. The machine ran slower that day than for the CI run of commit 0a7e417 (1174 s wall, 111 CPU minutes): the stage testbench at tt, run alone on the build of commit 3d8ccfb, took 45 s, against 26 s a run in that CI run.

| Step of `.ci/run` | Wall time |
|---|---|
| pip install, `make all` (six blocks drawn and extracted) | about 35 s |
| `make test` (pytest) | 195 s |
| `signoff run signoff/kirb.toml`: rows, then the four faults | 1390 s (1042 s and 348 s) |
| the six block configurations, kirb_bias, kirb_clkgen, kirb_cmfb, kirb_ota, kirb_sampler and kirb_trimdac | 179 s (11, 16, 44, 56, 30 and 22 s) |

The last line of each `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Testbenches

Every testbench feeds the inputs through 2 kΩ with 1 ns edges, runs the clocks with 95 ns phases in 200 ns (settlegap also with 97.5 and 100 ns, and clocks with 100 ns), and loads each output with 1 pF. Every run uses KLU, the sparse solver. The time a run is the mean time from the first to the last file written in its run folders in the CI run of commit 9d5e03a, where eight single-threaded runs shared the 8 cores, on a day when the machine ran slower (see set-up). The block testbenches belong to each block's own configuration.

| Testbench | Stimulus | Figures | Time a run |
|---|---|---|---|
| stage | input staircase of ±0.175 V differential, eight levels | error_pct, power_mw | 39 s |
| settle | +1.0 V and −1.0 V output steps, a full-scale step and ±12.5 mV input steps, each with p2 stretched to 500 ns | error_pct, error70_pct, final_v, tau_main_ns, tau_doublet_ns, doublet_share, doublet_ratio, doublet_from_loops, tau_fs_ns, boostn_doublet_ns, boostp_doublet_ns | 100 s |
| gain | amplifier alone with DC output servos, outputs at −1.0 to +1.0 V differential, cmc and the input's DC value stepped until the servos carry no current | dc_db (within ±0.7 V), dc_step_db (at ±1.0 V), tail_vsd | 9 s |
| loops | p2 held, Tian probes on the main, common-mode and both boost loops | pm_deg, ugf_mhz, cm_pm_deg, boost_pm_deg, boostn_ugf_mhz, boostp_ugf_mhz | 18 s |
| boostcm | p2 held, a Tian probe in each boost amplifier's own common-mode loop, at the gates of the diode that sets its sources or sinks, in a copy of the netlist | boost_cm_pm_deg, boostn_cm_pm_deg, boostp_cm_pm_deg and their unity-gain frequencies | 11 s |
| biasramp | supply ramp over 50 us with clocks held in p1, then en low for 2 us | bias_error_pct | 6 s |
| startup | supply ramp over 5 us with clocks running, then en low for 1 us | cm_error_mv, bias_error_pct | 74 s |
| standby | en high for 1.55 us, then low for 8.45 us, with clocks running and a 0.2 V differential sine at 1.25 MHz on the inputs | standby_ua, standby_drift_ua, phase_max_v, input_ua | 31 s |
| noise | p2 held, .noise from 1 kHz to 1 GHz (a shorter record is refused), and the top-plate capacitance measured with p1e open, with and without the extracted wiring between each sampling unit's plates | input_uv, amplifier_uv, ktc_uv, input_bound_uv, ktc_bound_uv, plate_wiring_ff | 10 s |
| settlegap | the settle testbench's +1.0 V and −1.0 V output steps with clk1 and clk2 each high for 97.5 ns (2.5 ns gaps) or 100 ns (complementary), p2 stretched to 500 ns, time zero clk2 crossing vdd/2 at its pin | error_pct, error_pos_pct, error_neg_pct, p2_delay_ns | 59 s |
| cmstep | both inputs from one source, stepped from 0.9 V to 1.3 V and to 0.5 V at the start of p1 | cm_step_uv, cm_trace_uv | 27 s |
| offset | one ngspice session a mismatch sample: two trim readings, a reading at code −15, the trim code and its check, then the corner reading and its check | untrimmed_mv, trimmed_mv, corner_mv (also signed), code, dac_step_mv, dac_step_pos_mv, dac_step_neg_mv, dac_span_pos_mv, dac_span_neg_mv, dac_span_mv (the smaller side), settle_check_uv | 61 s a sample |
| model | the gain testbench, the sampling network's and the stage's capacitances, .noise in p2, and the settle testbench's stimulus, then the model | agreement_pct, sndr_db and the model's parameters | 129 s |
| sampler (signoff/kirb_sampler.toml) | the sampler alone, top plates held at vcmi, charge of a bottom-plate and an output-plate step, and the input tracking through 2 kΩ | charge_gain, tau_ns, ctop_p_pf, ctop_n_pf | 5 s |
| cmfbblock (signoff/kirb_cmfb.toml) | the common-mode feedback alone for 60 periods, outputs at vcmo ± 0.5 V, cmc on the core's two steering gates | cmc_offset_mv, cmc_drift_uv | 37 s |
| biasblock (signoff/kirb_bias.toml) | the bias alone, 50 us supply ramp, then en low and high, its lines on capacitors for the core's gates and the DAC's reference on ibdac | bias_error_pct | 2 s |
| dacblock (signoff/kirb_trimdac.toml) | the DAC alone, every code from −15 to +15, folding nodes held at 0.26 V, ibdac from the bias | dac_unit_ua, dac_inl_lsb | 5 s |
| clocks (signoff/kirb_clkgen.toml) | the clock generator alone, clk1 and clk2 of 95 ns and of 100 ns (complementary) through 50 Ω, loaded by the sampler and the common-mode feedback | p1e_lead_ns, p1e_lead_p1b_ns, gap_p1_p2_ns, gap_p2_p1_ns, clk2_p2_ns | 9 s |
| gain (signoff/kirb_ota.toml) | the stage's gain testbench on the core alone | dc_db, dc_step_db | 31 s |

The p2-held testbenches (loops, boostcm, noise) tie each amplifier input to vcmi through 100 MΩ and a bench source of vcmi − vcmo, start the outputs at vdd/2 and the inputs at vdd/3 with .nodeset, and give no figure when the output common mode is more than 20 mV from vcmo or the input common mode more than 20 mV from vcmi. The clocked testbenches that start with the supply on hold the top plates at vdd/3 in their initial point, where both phases are low and the top plates would float (doc/failures.md). The startup testbench runs at reltol 1.25e-4.

In startup and biasramp the reference current falls to zero over the last 0.2 V below the supply, as a mirror's output would, because an ideal source drives iref far above the supply while en is low. Both judge start-up from outside the drawn core: the bias branches of kirb_bias, the boost outputs' common mode against vcn and vcp, and, in startup, the folding level against its replica and cmc against cmref.

Besides `make crossings`, eight make targets run outside CI. `make characterize` runs the clock-phase, power-up, enable and trim DAC testbenches of benches/datasheet.toml at tt, ss and ff (the DAC at tt only) for the datasheet, `make plots` draws the datasheet's plots from a sign-off run and that characterisation, and `make trim-yield` is described under offset trim. `make widths` and `make joined` give the figures quoted under amplifier and layout. `make startup-tolerance` runs the startup testbench at its own reltol of 1.25e-4 and at half of it: on commit 68043aa it read startup_cm 4.3265 and 4.3351 mV at tt, 5.0115 and 5.0270 mV at ss and 4.2015 and 4.2054 mV at ff, so halving the tolerance moves the row by at most 0.016 mV. At the default reltol of 1e-3 the same row read 2.70 mV at ff (doc/failures.md). `make ramp20` ramps the supply over 20 us with the clocks running; on commit 6d075e3 at tt the output common mode was 3.1 mV from vcmo 1 us after the ramp and 2.4 mV after 4 us. `make gamma` gives the excess noise factor of a sink and a pair finger at 85 C; on the same commit it gave 2.24 for the sink (L = 2 um at 0.23 V) and 0.83 for the pair finger.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file; kirb.spice is the top |
| layout/ | one Magic script a block and the drawing procedures that they share (kirb_draw.tcl) |
| benches/ | ngspice testbenches of the stage and of each drawn block, the commands for noise, offset and the model, and the crossings and datasheet configurations |
| kirb/ | measurement code, the model, the production trim routine and its run on model instances, the ngspice session and the finger joining for extracted netlists |
| tests/ | pytest tests; own inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the stage's configuration with the locked limits, each drawn block's configuration with its own limits, and the pending list |
| doc/ | datasheet, design review table, design failures, the datasheet's plots with their script (doc/plots.py) and the sheet of every drawn block with its script (doc/layout.py) |

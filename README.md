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

Figures from `signoff run signoff/kirb.toml` in the CI run of commit d3ad241, at the three corners of the specification: tt (1.8 V, 27 C), ss (1.7 V, −20 C, high R and C) and ff (1.9 V, 85 C, low R and C), each also at −20 C and 85 C where the row asks. Every row simulates kirb_ota with both boost amplifiers from its extracted netlist and the other blocks from their schematics, which have no layout. In that run every row of the specification and every own row passed, apart from the stretch row settle_70ns, the fault check caught all four faults of signoff/kirb.toml, and both configurations ended SIGNOFF PASS. The own rows after settle_final hold what the specification's block descriptions and the design review ask for.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt | ≤ 0.5 %FS | 0.0011 %FS | tt | extracted core | met |
| function | ≤ 0.5 %FS | 0.0039 %FS | ss | extracted core | met |
| function_incm (0.5, 1.1, 1.3 V input common mode) | ≤ 0.5 %FS | 0.0055 %FS | ss, 1.1 V | extracted core | met |
| settle: a 1.0 V differential output step within 0.05 % of its final value 90 ns after p2 opens | ≤ 0.05 % | 0.0293 % | ss, 85 C | extracted core | met |
| settle_70ns (stretch) | ≤ 0.05 % | 0.164 % | ss, 85 C | extracted core | missed, 0.060 % at tt and 85 C |
| doublet | ≤ 1.0 | 0.305 | ss, −20 C | extracted core | met |
| gain | ≥ 85 dB | 105.2 dB | ss, −20 C | extracted core | met |
| phase_margin | ≥ 60° | 88.1° | ff, 85 C | extracted core | met |
| cm_phase_margin | ≥ 45° | 80.6° | ss, −20 C | extracted core | met |
| boost_phase_margin | ≥ 45° | 57.9° | ff, −20 C | extracted core | met |
| startup_cm | ≤ 25 mV | 5.0 mV | ss | extracted core | met |
| startup_bias | ≤ 20 % | 6.0 % | ss | extracted core | met |
| noise (85 C) | ≤ 130 uV | 123.7 uV | ff | extracted core | met |
| offset_trimmed (30 samples a corner) | ≤ 0.6 mV | 0.40 mV | tt, sample 28 | extracted core | met |
| offset_corner (30 samples a corner) | ≤ 2.5 mV | 0.94 mV | ff, sample 29 | extracted core | met |
| offset_untrimmed (stretch) | reported | 1.89 mV (tt, sample 1); 0.078 to 4.56 mV over the 90 samples | | extracted core | reported |
| power | ≤ 2.5 mW | 1.89 mW | tt | extracted core | met |
| model_agreement | ≤ 0.02 %FS | 0.0059 %FS | ss | model against the extracted core | met |
| model_sndr (stretch) | ≥ 58 dB | 59.0 dB | ff | model | met |
| settle_final (own row) | 1.0 V ± 1 % | 0.99994 to 1.0000 V | | extracted core | met |
| dac_step (own row, 90 samples, codes 0 and +15) | 0.6 to 1.0 mV | 0.75 to 0.85 mV | ff, sample 2 | extracted core | met |
| dac_step_neg (own row, 90 samples, codes 0 and −15) | 0.6 to 1.0 mV | 0.75 to 0.85 mV | tt, sample 29 | extracted core | met |
| dac_span (own row, 90 samples, the smaller side) | ≥ 10 mV | 11.2 to 12.7 mV | ff, sample 2 | extracted core | met |
| standby_current (own row, en low after en high, clocks running) | ≤ 3 uA | 1.41 uA | ff | extracted core | met |
| standby_phases (own row, highest of p1, p1e and p2 with en low) | ≤ 0.1 V | 0.059 mV | ff | extracted core | met |
| standby_input (own row, input current with en low) | ≤ 0.2 uA | 0.030 uA | ss | extracted core | met |
| boost_cm_phase_margin (own row, −20 C and 85 C) | ≥ 45° | 78.4° | tt, −20 C | extracted core | met |

The fault check of that run planted four faults, each a patch on a copy of the project, and each failed a row: request1 left on NOR(clk1, enb) failed standby_phases (1.9 V at ff), the p2 release detector fed from p1 failed function_tt (2.42 %FS), crossed CMFB refresh references failed settle (0.325 % at ff and 85 C), and boostp's compensation at ten times its size failed doublet (1.49 to 1.78).

The noise row holds 4.8 % under its limit at ff and 85 C, short of the 5 % aimed for. Its kT/C term is 92.6 uV there, with 2.68 pF of top-plate capacitance, and the amplifier adds 82.0 uV. doc/datasheet.md gives every figure with its minimum, typical and maximum, and the timing, start-up and trim figures that no row gates.

## Amplifier

The PMOS pair (200 um a side at L = 0.25 um, drawn as 32 fingers of 6.25 um) takes 400 uA from its tail and folds into NMOS sinks of 400 uA a side, so neither cascode turns off while the pair slews. The PMOS sources carry 200 uA a side. kirb_boostn holds the folding nodes near 0.26 V through the NMOS cascode gates, and kirb_boostp holds the upper folding nodes at vdd − 0.21 V through the PMOS cascode gates. Each boost amplifier is a small folded cascode with its own common-mode loop and a MIM capacitor on each output that sets its unity-gain frequency between 50 and 100 MHz. A switched-capacitor CMFB drives 40 % of the sink current through cmc. Each output carries 2 pF of MIM inside the macro, which trades spare settling time for a lower noise bandwidth.

| Block | Current (operating point of benches/p2hold.cir at tt, 27 C, commit 6d075e3) |
|---|---|
| kirb_ota (main branches) | 800 uA |
| kirb_boostn | 37 uA |
| kirb_boostp | 50 uA |
| kirb_bias (with iref, the vcmo divider and the DAC reference) | 130 uA |
| whole stage, clocks running (stage testbench at tt, the CI run of commit bd15308) | 1.05 mA, 1.89 mW |

kirb_bias mirrors iref into replicas of every bias line. vbp and vbn are low-voltage cascode diodes whose cascodes hold a replica folding node at the level of the real one. vcp comes from a diode on a res_high_po resistor of 0.22 V and vcn from one of 33.8 kΩ, which puts the folding nodes at 0.26 to 0.27 V and keeps the sinks clear of triode, where their noise rises. vcmi comes from a replica of one pair finger's Vsg below a 0.37 V drop, so the tail keeps 0.31 to 0.39 V over the corners (gain testbench, the CI run of commit bd15308). The vbp diode and the branches that copy it are drawn in 10 um fingers, the finger width of the drawn sources and tail, because a 10 um pfet at L = 1 um carries 5.4 % more current per micron than a 200 um one. The vbn diode is 15 um wide against the 10 um fingers of the sinks, and an nfet at L = 2 um carries 0.39 % more current per micron at 15 um than at 10 um (`make widths`, single devices at tt and 27 C).

## Layout

![kirb_ota layout](doc/kirb_ota_layout.png)

kirb_ota is drawn flat with both boost amplifiers, 90 um by 317 um (28 885 um²), by layout/kirb_ota.tcl, a Magic script that places the PDK's device generators and MIM capacitors in rows across a vertical axis and wires them by hand. Gate tracks run above each row and source, drain and bulk tracks below it, on met3, and every net has a met4 column in the channels on either side of the devices. `make layout` writes build/gds/kirb_ota.gds, and `make layout-png` draws the picture above with KLayout.

- The input pair is two rows of eight four-finger units in the order ABBA ABBA over BAAB BAAB, a common centroid in both directions, with a dummy finger at each end of each row.
- Sources and tail are interdigitated in units of two 10 um fingers, and the sinks and common-mode steering devices of both sides in two mirrored rows of two-finger units. The cascodes of the two sides sit in the order p n n p.
- foldp and foldn, and outp and outn, run in columns mirrored about the axis. The tail column runs between each input column and the folding and output columns of its side, and tail tracks shield the pair's gate tracks, because coupling from an input to its own output adds to Cf unequally (see doc/failures.md).
- Every port is labelled on met4 in the top cell.

`signoff run signoff/kirb_ota.toml` judges the core alone: DRC with the PDK's KLayout deck and with Magic's full rules, LVS with netgen, a capacitance-only extraction, and the gain row on the extracted core at tt, ss and ff. In the CI run of commit d3ad241 it passed every check (SIGNOFF PASS), with a gain of 119.6 dB at tt, 105.2 dB at ss and 110.8 dB at ff against 85 dB. Its fault check plants a p-side cascode gated from the n-side boost output and sees LVS fail.

Every row of the stage runs on this extracted core. `make extract` takes the netlist from `signoff extract` and joins the fingers of each transistor (kirb/netlist.py) into one instance with m and mult set to the finger count and the mean source and drain areas, so the totals are kept and the PDK's mismatch sees the whole gate area. `make joined` runs the stage testbench at tt on both. On commit 68043aa it gave the same error at every input common mode to the five printed digits, and offsets that differ by at most 0.7 nV at the input, in 73.6 s of CPU time on the joined netlist against 140.2 s on the per-finger one.

## Doublet

The settle testbench ends with a +12.5 mV and a −12.5 mV input step, which never slew. Half the difference of the two responses keeps the step and cancels the slow trace of the common-mode loops that the drawn core's asymmetry leaves on every difference signal. The doublet row fits the output's response to two exponentials from the end of the charge transfer, where the folding-node difference peaks, and divides the doublet's time constant by the main loop's. Beside it, each boost loop's own doublet is fitted on the nets it holds, boostn's on the folding nodes (foldp − foldn) and boostp's on the upper folding nodes (upp − upn), each as a main term, a doublet and a slow term. The boost loops' and the main loop's unity-gain frequencies come from the loops testbench of the same run. When the smaller of the output's two terms carries more than a quarter of the small step, the output cannot tell which is the main loop, and the slower term is taken for the doublet. When the output shows no second term above the fit floor, the row reads the slower of the two boost loops' doublets over the output's single time constant, and doublet_from_loops is 1. Every net shares the circuit's poles, but this reading is not a proven bound. At ss and −20 C the output's own doublet (2.42 ns) is slower than both loops' (1.70 and 2.22 ns). The settle testbench refuses a run in which a ±1.0 V or ±0.7 V step ends more than 1 % from its level, after the output with no input is subtracted.

The table gives the settle and loops testbenches of the CI run of commit d3ad241.

| Corner | tau_main | 1/(2π f) of the main loop | tau_doublet (output) | doublet share | boostn doublet | 1/(2π f) of boostn | boostp doublet | 1/(2π f) of boostp | doublet_ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt, −20 C | 6.99 ns | 7.00 ns | 1.21 ns | 3.9 % | 1.69 ns | 1.74 ns | 1.68 ns | 2.32 ns | 0.173 |
| tt, 85 C | 8.79 ns | 8.87 ns | 1.75 ns | 3.3 % | 2.05 ns | 2.30 ns | 2.17 ns | 2.93 ns | 0.199 |
| ss, −20 C | 7.94 ns | 7.49 ns | 2.42 ns | 8.6 % | 1.70 ns | 1.87 ns | 2.22 ns | 2.59 ns | 0.305 |
| ss, 85 C | 9.69 ns | 9.53 ns | 1.99 ns | 4.8 % | 2.05 ns | 2.44 ns | 2.23 ns | 3.14 ns | 0.205 |
| ff, −20 C | 6.43 ns | 6.53 ns | 1.20 ns | 3.5 % | 1.74 ns | 1.65 ns | 1.54 ns | 2.19 ns | 0.187 |
| ff, 85 C | 8.10 ns | 8.27 ns | 1.83 ns | 3.2 % | 2.11 ns | 2.23 ns | 2.14 ns | 2.85 ns | 0.226 |

The doublet on the output sits at 1.2 to 2.4 ns. It is faster than both boost loops' own doublets at five of the six points, and slower than both at ss and −20 C, where it also carries the largest share of the step. The main time constant agrees with 1/(2π f) of the main loop within 6 %. The fourth planted fault draws boostp's compensation at ten times its size. Its doublet then reaches 10.4 to 16.5 ns on the output against a main loop of 6.3 to 9.5 ns, and the row reads 1.49 to 1.78 at the six points (fault check of the CI runs of commits 2111edd and d3ad241).

## Model

kirb/model.py is a model of one conversion. The settled output follows from the charge on the top plates, cs·vin = cf·vout + (cs + cf + cp)·vx, with vx the amplifier input that holds vout, the integral of 1/A over the output. The output leaves reset, moves by a small share of the coming output while both phases are low, slews until the remaining error is the slew rate times the main time constant, and then settles as the main exponential, with a share of the step settling at the doublet's time constant. Offset, the trim DAC and the charge-injection pedestal add to the settled output, and each conversion carries kT/C and the amplifier's .noise estimate as independent Gaussian terms with a fixed seed.

The model testbench (benches/model.py) takes every parameter from its own block runs at the corner: the amplifier alone for its DC gain at five output levels, the sampling network alone for cs and cf, the stage in the sampling state for the rest of the top plate, the held amplifying phase for .noise, and one transient of the settle testbench's stimulus. In that transient the ±12.5 mV steps give the main and doublet time constants, the doublet's share and the delay, the ±0.7 V steps the slew rate, and the shorted-input periods the offset and pedestal. The model's output 90 ns after clk2 rises is compared with the transistors' on the ±1.0 V steps of the same transient, and a −1 dBFS sine of 4096 conversions gives the model's SNDR and spectrum.

The model testbench of the CI run of commit d3ad241 gave:

| Corner | main, doublet time constant | doublet share | slew rate | noise (kT/C, amplifier) | transistors, model at 90 ns (+1.0 V step) | agreement | SNDR |
|---|---|---|---|---|---|---|---|
| tt | 7.85 ns, 1.45 ns | 3.9 % | 73.1 V/us | 79.9 uV, 67.7 uV | 0.999956 V, 0.999986 V | 0.0022 %FS | 60.4 dB |
| ss | 7.94 ns, 2.42 ns | 9.0 % | 73.1 V/us | 72.0 uV, 58.3 uV | 1.000015 V, 0.999933 V | 0.0059 %FS | 61.5 dB |
| ff | 8.10 ns, 1.83 ns | 3.5 % | 69.9 V/us | 92.6 uV, 82.0 uV | 0.999959 V, 0.999969 V | 0.0008 %FS | 59.0 dB |

At 90 ns both exponentials have died away, so the agreement rests on the settled output, and at ss on the gain at ±1.0 V, 90.5 dB, which the model holds between its points by interpolating 1/A. On the planted fault's core the model's doublet time constant moves from 1.45 ns to 13.1 ns at tt, its error at 90 ns from +0.0010 %FS to −0.0029 %FS, and it still agrees with the transistors within 0.0038 %FS (model testbench at tt on a copy of the project with the fault applied, run while commit 2111edd was prepared; not part of a CI run).

## Offset trim

Production test trims the offset once at 27 C and 1.8 V from two readings of the shorted-input output, at code 0 and at code 15. The code is the nearest to cancelling the first reading along the measured step. The routine (kirb/trim.py) refuses a part whose step lies outside 0.6 to 1.0 mV a code at the input or whose code would lie beyond ±15, and a reading that is not an ASCII decimal number in volts, and names the reason; a refused part is not trimmed. A dead bit 0 or 1 leaves the step inside that window, so two readings cannot find it. The offset command reads the differential output as the median of the last three p2 ends, first after twelve periods and then six or seven periods after each code change, and refuses a reading while the output common mode still moves by more than 1 mV a period. After the routine's two readings it also reads code −15, three periods after +15, since only the sign bit changes, so that both halves of the DAC are read. Each sample also reads the trimmed output again four periods later. In the CI run of commit d3ad241 that later reading agreed within 2.0 uV (tt), 3.0 uV (ss) and 4.2 uV (ff). Over the 90 samples the DAC steps 0.75 to 0.85 mV a code on each side of code 0, and the smaller side spans 11.2 to 12.7 mV.

`make trim-yield` runs the same trim routine on 10 000 model instances a corner, whose offsets and DAC steps are drawn from the spread of a sign-off run's 90 offset samples. The tester's reading is the mean of 64 conversions with the model's noise, and the offset's drift from 27 C and 1.8 V to the corner's supply and temperature is a least-squares fit over that corner's samples, with its residual drawn as noise. A refused instance counts against the yield. On the CI run of commit d3ad241 no instance was refused and every instance met both offset limits at every corner, with 0.43 to 0.46 mV worst after trim and 1.43 mV worst at a corner (ss).

## Crossings

`make crossings` runs the stage, settle, gain, loops, boostcm, noise, biasramp and offset testbenches once at five crossings outside the sign-off corners, with two mismatch samples, and writes build/crossings-NAME.log. The figures below come from `make crossings` on commit d3ad241: the nominal run of each testbench, with the two samples' figures in brackets for the doublet ratio and the gain, and the range over the two samples in the offset and DAC columns. The DAC step is the smaller and the larger of each sample's steps on both sides of code 0.

| Crossing | function (%FS) | settle 90 ns (%) | settle 70 ns (%) | doublet_ratio | gain (dB) | phase margin (°) | boost margin (°) | boost CM margin (°) | noise (uV) | bias error (%) | trimmed offset (mV) | corner offset (mV) | DAC step (mV) | DAC span (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.7 V, 85 C, high R and C | 0.0061 | 0.0293 | 0.164 | 0.205 (0.199, 0.224) | 109.5 (92.8, 95.5) | 89.9 | 62.8 | 79.9 | 109.7 | 2.8 | 0.02 to 0.32 | 0.10 to 0.11 | 0.76 to 0.81 | 11.4 to 12.1 |
| ff, 1.9 V, −20 C, low R and C | 0.0012 | 0.0002 | 0.003 | 0.187 (0.183, 1.243) | 121.3 (105.2, 106.3) | 88.5 | 57.9 | 79.4 | 101.4 | 2.7 | 0.20 to 0.29 | 0.27 to 0.40 | 0.75 to 0.81 | 11.2 to 12.2 |
| ff, 1.7 V, 85 C, low R and C | 0.0027 | 0.0057 | 0.047 | 0.234 (0.240, 2.205) | 106.0 (89.2, 91.1) | 88.2 | 60.3 | 82.0 | 125.2 | 2.2 | 0.20 to 0.29 | 0.04 to 0.41 | 0.75 to 0.81 | 11.2 to 12.2 |
| ff, 1.7 V, 85 C, high R and C | 0.0053 | 0.0342 | 0.180 | 0.188 (0.187, 0.202) | 113.5 (96.2, 99.2) | 89.1 | 65.2 | 79.3 | 108.2 | 2.2 | 0.13 to 0.29 | 0.08 to 0.24 | 0.74 to 0.80 | 11.1 to 12.0 |
| ss, 1.7 V, −20 C, low R and C | 0.0022 | 0.0003 | 0.005 | 0.220 (0.207, 0.442) | 107.4 (95.6, 97.1) | 90.2 | 55.2 | 81.6 | 106.7 | 5.0 | 0.12 to 0.25 | 0.15 to 0.34 | 0.76 to 0.81 | 11.3 to 12.2 |

Every row that the sign-off corners hold is met at the crossings, and every mismatch sample gives a figure for every row. The only figure refused is tau_fs_ns, the full-scale step's time constant, which no row reads: at ff, 1.7 V, 85 C with low R and C sample 2 and at ss, 1.7 V, −20 C with low R and C sample 2 its tail leaves a single exponential by 10.6 % and 9.1 %. The 70 ns stretch row is missed at both crossings with high R and C, as at ss and 85 C, and the noise row keeps 3.7 % margin at ff, 1.7 V, 85 C with low R and C. Two samples read a doublet ratio above 1.0, which the doublet row would fail: at ff, 1.9 V, −20 C sample 2 the output's second term is 7.92 ns and 2.9 % of the small step against a main loop of 6.37 ns, and at ff, 1.7 V, 85 C with low R and C sample 2 it is 18.2 ns and 0.07 %. Neither boost loop shows a doublet that slow on its own nets in the same runs (1.78 and 2.88 ns, 2.20 and 3.61 ns), and the other sample at each crossing reads 0.18 and 0.24. The fit cannot tell such a term from the boosting doublet. The doublet row is judged without mismatch, and these two samples stand in `signoff/pending` as crossing_doublet. The gain testbench cancels each sample's own offset at the amplifier's inputs; with mismatch the gain over ±0.7 V falls 12 to 17 dB below the nominal run's, to 89.2 dB at worst, 4.2 dB above the row's limit, which is judged without mismatch. The stage testbench with mismatch reads 0.014 to 0.024 %FS, against 0.001 to 0.006 %FS nominal; how much of that is the samples' capacitor mismatch and how much their lower amplifier gain was not separated.

`signoff/pending` lists every open item with its reason.

## Set-up

The tools are those of the machine image: ngspice 45 with libngspice, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which the project needs and does not contain. On such a machine these two commands are the whole set-up:

```
make sim     # the stage testbench at the typical corner
make test    # the tests of the measurement, model, netlist, trim and plot code
```

Each first installs the Python packages of requirements.txt (numpy, scipy, pytest, matplotlib) with pip, and `make sim` builds the layout and the extracted netlist, which every bench needs. `make signoff` runs `signoff run signoff/kirb.toml`, every row at every corner. On this machine `.ci/run` on a clean clone of commit d3ad241, with an empty HOME, took 840 s wall and 81 CPU minutes on 8 cores, most of it in the 90 offset samples. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Testbenches

Every testbench feeds the inputs through 2 kΩ with 1 ns edges, runs the clocks with 95 ns phases in 200 ns, and loads each output with 1 pF. Every run uses KLU, the sparse solver. The time a run is the mean time from the first to the last file written in its run folders in the CI run of commit d3ad241, where eight single-threaded runs shared the 8 cores.

| Testbench | Stimulus | Figures | Time a run |
|---|---|---|---|
| stage | input staircase of ±0.175 V differential, eight levels | error_pct, power_mw | 18 s |
| settle | +1.0 V and −1.0 V output steps, a full-scale step and ±12.5 mV input steps, each with p2 stretched to 500 ns | error_pct, error70_pct, final_v, tau_main_ns, tau_doublet_ns, doublet_share, doublet_ratio, doublet_from_loops, tau_fs_ns, boostn_doublet_ns, boostp_doublet_ns | 49 s |
| gain | amplifier alone with DC output servos, outputs at −1.0 to +1.0 V differential, cmc and the input's DC value stepped until the servos carry no current | dc_db (within ±0.7 V), dc_step_db (at ±1.0 V), tail_vsd | 6 s |
| loops | p2 held, Tian probes on the main, common-mode and both boost loops | pm_deg, ugf_mhz, cm_pm_deg, boost_pm_deg, boostn_ugf_mhz, boostp_ugf_mhz | 7 s |
| boostcm | p2 held, a Tian probe in each boost amplifier's own common-mode loop, at the gates of the diode that sets its sources or sinks, in a copy of the netlist | boost_cm_pm_deg, boostn_cm_pm_deg, boostp_cm_pm_deg and their unity-gain frequencies | 7 s |
| biasramp | supply ramp over 50 us with clocks held in p1, then en low for 2 us | bias_error_pct | 4 s |
| startup | supply ramp over 5 us with clocks running, then en low for 1 us | cm_error_mv, bias_error_pct | 39 s |
| standby | en high for 1.55 us, then low for 8.45 us, with clocks running and a 0.2 V differential sine at 1.25 MHz on the inputs | standby_ua, standby_drift_ua, phase_max_v, input_ua | 19 s |
| noise | p2 held, .noise from 1 kHz to 1 GHz (a shorter record is refused), and the top-plate capacitance measured with p1e open | input_uv, amplifier_uv, ktc_uv | 5 s |
| offset | one ngspice session a mismatch sample: two trim readings, a reading at code −15, the trim code and its check, then the corner reading and its check | untrimmed_mv, trimmed_mv, corner_mv (also signed), code, dac_step_mv, dac_step_pos_mv, dac_step_neg_mv, dac_span_pos_mv, dac_span_neg_mv, dac_span_mv (the smaller side), settle_check_uv | 32 s a sample |
| model | the gain testbench, the sampling network's and the stage's capacitances, .noise in p2, and the settle testbench's stimulus, then the model | agreement_pct, sndr_db and the model's parameters | 59 s |

The p2-held testbenches (loops, boostcm, noise) tie each amplifier input to vcmi through 100 MΩ and a bench source of vcmi − vcmo, start the outputs at vdd/2 and the inputs at vdd/3 with .nodeset, and give no figure when the output common mode is more than 20 mV from vcmo or the input common mode more than 20 mV from vcmi. The clocked testbenches that start with the supply on hold the top plates at vdd/3 in their initial point, where both phases are low and the top plates would float (doc/failures.md). The startup testbench runs at reltol 1.25e-4.

In startup and biasramp the reference current falls to zero over the last 0.2 V below the supply, as a mirror's output would, because an ideal source drives iref far above the supply while en is low. Both judge start-up from outside the drawn core: the bias branches of kirb_bias, the boost outputs' common mode against vcn and vcp, and, in startup, the folding level against its replica and cmc against cmref.

Besides `make crossings`, eight make targets run outside CI. `make characterize` runs the clock-phase, power-up, enable and trim DAC testbenches of benches/datasheet.toml at tt, ss and ff (the DAC at tt only) for the datasheet, `make plots` draws the datasheet's plots from a sign-off run and that characterisation, and `make trim-yield` is described under offset trim. `make widths` and `make joined` give the figures quoted under amplifier and layout. `make startup-tolerance` runs the startup testbench at its own reltol of 1.25e-4 and at half of it: on commit 68043aa it read startup_cm 4.3265 and 4.3351 mV at tt, 5.0115 and 5.0270 mV at ss and 4.2015 and 4.2054 mV at ff, so halving the tolerance moves the row by at most 0.016 mV. At the default reltol of 1e-3 the same row read 2.70 mV at ff (doc/failures.md). `make ramp20` ramps the supply over 20 us with the clocks running; on commit 6d075e3 at tt the output common mode was 3.1 mV from vcmo 1 us after the ramp and 2.4 mV after 4 us. `make gamma` gives the excess noise factor of a sink and a pair finger at 85 C; on the same commit it gave 2.24 for the sink (L = 2 um at 0.23 V) and 0.83 for the pair finger.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file; kirb.spice is the top |
| layout/ | the Magic script that draws kirb_ota |
| benches/ | ngspice testbenches, the commands for noise, offset and the model, and the crossings and datasheet configurations |
| kirb/ | measurement code, the model, the production trim routine and its run on model instances, the ngspice session and the finger joining for extracted netlists |
| tests/ | pytest tests; own inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, the datasheet's plots with their script (doc/plots.py) and the layout picture with its script |

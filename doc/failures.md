# Design failures

Each entry names what failed, its cause and its fix.

## Slow common-mode start-up

The output common mode sat at 0.07 V after the first operating point and was still 80 mV short of vcmo after eleven periods, so the stage testbench sampled its staircase far from the designed operating point. The switched-capacitor CMFB moves cmc by Cr/(Cr + Cc + Cgate) of the error each period, and the two 65 um sink devices on cmc put about 0.75 pF there against 2 x 50 fF of Cr, a tenth of the error a period. Cr was raised to 200 fF per side, which settles the common mode in about eight periods (stage testbench at tt, common mode at the end of each p2). The outputs now carry 300 fF of CMFB capacitance each in p2.

## Common-mode error from narrow replicas

The first operating point put cmc 37 mV below cmref, so the switched-capacitor CMFB would have held the output common mode 37 mV below vcmo. The vbn replica was a 2.5 um nfet and the vbp replica a 7.5 um pfet, while the sinks and sources they mirror are 60 um to 200 um wide. At equal gate voltage the narrow nfet carries 11 % less current per micron and the narrow pfet 7 % more, so the sinks ran strong and the sources weak. The replicas were widened to 15 um (nfet, L = 2 um) and 20 um (pfet), within 1 % and 3 % of the wide devices, at the cost of 45 uA more bias current. cmc now sits within 3 mV of cmref (p2-held operating point at tt).

## Noise over the limit

The first cut (not committed) gave 154 uV input-referred at tt and 85 C, with 129 uV from the amplifier. The sinks and the common-mode share on cmc made 55 % of it. A single-device noise run gives γ = 2.2 for the sink at 0.23 V of drain voltage against 0.83 for a pair finger, and at L = 1 um their flicker noise added a fifth. The sinks went to L = 2 um, MIM load was added on each output to trade the spare settling time for a lower noise bandwidth, and the tail was raised to 400 uA for more pair gm.

## Boost amplifier noise at the output

After the load was added, boostn made 42 % of the amplifier noise (first cut, not committed). Its input noise appears on the folding nodes and reaches the outputs through the folding-node capacitance, flat up to the boost loop's bandwidth of 280 MHz. Its cascode current was cut from 9 uA to 4.5 uA so that its sinks are smaller, its pair was widened for gm, and 100 fF on each output slows its loop to about 100 MHz. With 1.5 pF of added load the row then read 120 uV at tt but 130.7 uV at ff, where the MIM capacitors are low and kT/C alone is 91 uV. The added load went to 2 pF a side, and the row reads 116 uV at tt and 126 uV at ff (sign-off run on commit 6d075e3). The slower settling misses the 70 ns stretch row at ss and 85 C (0.127 %, sign-off run on commit 15d597e).

## Overshoot after slewing at −20 C

With a 400 uA tail and 300 uA sinks, the slewing side's folding node took more current than its sink could carry. Its cascode turned off, boostn drove that cascode gate to the rail, and its 4.5 uA output recovered slowly. The 1.0 V step overshot by 35 % at −20 C and missed the 70 ns row by a factor of 9 (settle testbench at tt, commit 10bd659). The sinks now carry 400 uA a side, so neither cascode turns off while the pair slews. The 70 ns error is now 0.007 % at −20 C (settle testbench at tt, sign-off run on commit 15d597e).

## Boostp phase margin

Shrinking the PMOS cascodes lightened boostp's load and moved its unity-gain frequency to 320 MHz, where its phase margin was 37° (first cut, not committed). A 150 fF capacitor on each boostp output brings it to about 90 MHz and 74°.

## Spurious doublet

On the −20 C tail of a first cut (not committed) the two-exponential fit returned a second term with 4.2 ns against a main 4.3 ns, a ratio of 1.3. The tail is a single exponential down to 1e-8 V, and the second term's time constant moved from 3.1 ns to 5.6 ns as the start of the window moved. A fit that starts after slewing can only find a doublet slower than the main loop, and at two crossings with passives opposite to transistors the same fit kept a term of 12.8 and 15.0 ns at about 1e-5 of the step. The settle testbench now ends with a 12.5 mV input step that never slews, and fits each boost loop on the nets that it holds, from two starts 1 ns apart that must agree within 25 %. A term under the fit floor is refused.

## Boostp doublet lost in a common-mode trace

On the extracted core the boostp fit on its outputs (bpp − bpn) was refused at every corner, with an rms misfit of 0.064. Every difference signal of the drawn core carries a slow term of 23 to 30 ns from the common-mode loops, at 1e-4 to 3e-4 of the main term and about 40 times larger than on the schematic, and the free doublet term locked onto it. boostn's ringing doublet also reaches the boostp nets through the outputs, within 10 % of boostp's own time constant, and the boost outputs couple about 10 fF to each other in the layout. The fit now carries a slow term, which must stay below 1e-3 of the main term, boostp is fitted on the upper folding nodes (upp − upn) that it holds, and its fit holds boostn's time constant and ringing with free amplitude. Both loops give a doublet at every corner, with doublet_ratio 0.229 to 0.285 (CI run of commit bd15308).

## Output branches in the held sampling state

The bias-ramp testbench first probed an output source, which read 45 uA against 200 uA. With the clocks held in the sampling state no loop holds the output common mode, and the sources were in triode. The testbench now probes only branches set by the bias generator.

## Testbenches sampling during common-mode start-up

The stage and settle testbenches began measuring three periods after the first operating point, while the switched-capacitor CMFB needs about eight periods to bring the output common mode to vcmo. The first operating point leaves it far off: near 0.1 V at −20 C and near 1.65 V at 85 C. The first measured steps ran 80 mV below vcmo at tt and −20 C, with the low side at 0.32 V at 90 ns, and the stage testbench sampled its staircase at 0.64 V of output common mode (settle and stage testbenches on commit d97a455). The settle testbench now runs nine plain periods before its first step, and the stage testbench's staircase starts after nine periods at zero input, the last of which is its first sample. The output common mode at the end of each measured p2 is within 3 mV of vcmo at every corner (settle testbench, sign-off run on commit 15d597e).

## Closed-loop gain raised by input-to-output coupling

The first drawn core ran its input columns beside the folding and output columns of the same side. Extraction put 0.37 fF from inp to outp and 0.26 fF from inn to outn, which acts as extra feedback capacitance of unequal size on the two sides. The settling step then ended at 1.0006 V and the stage error was 0.033 %FS at tt against 0.002 %FS on the schematic (settle and stage testbenches on the extracted core of commit dacdc21). The tail column now runs between each input column and its folding and output columns, tail tracks shield the pair's gate tracks from the neighbouring rows, and both gate tracks reach the outermost gate contact, so the two inputs see mirrored surroundings. The coupling is now 2 aF a side (extraction of commit 3d4cb94's layout) and the stage error 0.0015 %FS at tt, with the settling step at 0.99998 V at tt and 85 C (CI run of commit a0cea1a).

## Extracted netlist too slow for CI

Magic extracts every finger as its own transistor, 310 in kirb_ota against 78 on the schematic, and the stage testbench took 110 CPU s at tt on the extracted core against 31 s on the schematic. The offset command took 198 CPU s a sample at ss, which put the 90 offset samples alone past the 30 minutes allowed for CI on 8 cores. Magic's own `ext2spice merge aggressive` joins the fingers, but it wrote source and drain areas that were not the totals of the fingers (a cascode's drain area grew eightfold on one side and shrank to a quarter on the other), which moved the stage offset by 25 uV. kirb/netlist.py now joins the fingers of the extracted netlist into one instance with m and mult, with the mean areas and perimeters, so the totals are kept and the kit's mismatch sees the whole gate area. The stage testbench at tt gives the same error (0.00143 %FS) and offset (−0.12 uV) as the per-finger netlist in 35 CPU s, and the offset command takes 71 CPU s a sample at ss (copies of one stage run folder timed with /usr/bin/time, and a two-sample offset run, on the tree committed as 3d4cb94 before its bias change).

## Output common mode shifted by finger width

On the extracted core the output common mode sat 11 mV above vcmo at the end of p2 at tt, against 3 mV below on the schematic, and up to 20 mV above in mismatch samples, where the offset command refuses a reading. Removing every parasitic capacitor left the shift as it was, so the devices themselves differed. The schematic drew the sources and the tail as 200 um devices, while the layout draws them in 10 um fingers, and a 10 um pfet at L = 1 um carries 6 % more current per micron than a 200 um one at the same gate voltage (a single-device width check at tt and 27 C). The vbp replica, 20 um wide, sat between the two. The extra 24 uA into each folding node had to be taken by the common-mode steering devices, which moved cmc, and with it the output common mode, by about 12 mV. The vbp diode and the bias branches it feeds are now drawn in 10 um fingers, and the schematic's sources and tail carry the drawn finger width. The output common mode is now 3 mV above vcmo at the end of each p2 at tt (stage testbench, CI run of commit a0cea1a).

## Phase margin read as 449°

On the first extracted core (not committed) the loops testbench printed pm_deg = 449 at one corner. The loop gain had a low-frequency pole in the right half plane, so its phase started from a sign flip and the unwrapped phase at unity gain lay a full turn above the true value of about 89°. The phase is now referred to the last point where the loop gain is still at least 10 and wrapped into (−360°, 0°], and test cases with a slow right-half-plane pole and a sign flip keep the margin right.

## Noise margin after extraction

The drawn core raises the kT/C term through the top-plate capacitance and the amplifier term through 1/β. On the schematic the noise row read 126.1 uV at ff and 85 C against 130 uV. The sinks and the common-mode steering devices gave about 60 uV rms of the amplifier's input-referred noise at ff and 85 C, and their excess noise factor rises steeply as the folding nodes fall towards triode. The vcn divider resistor went from L = 25.4 um to 32 um (commit dacdc21), which raises the folding nodes from 0.22 V to 0.27 V at ff and 85 C, and the row reads 123.7 uV there on the extracted core (CI run of commit bd15308). A longer resistor (L = 36 um) gained only 0.3 uV more and slowed settling and the boost loops at ss and 85 C, so it was not kept.

## CI over 30 minutes

With the offset reading moved after the common mode settles, the settle testbench's second small step and the drawn core, `.ci/run` on a clean clone of commit 3d4cb94 took 1821 s wall on 8 cores, of which 1359 s were the specification rows and 8416 s of run time went to the 90 offset samples. Shorter waits in the offset command (a first reading after nine periods, four to five periods after a code change) failed the command's own common-mode check in every sample at tt and ff, and a coarser time step saved nothing. Every simulation of the stage now uses KLU, the sparse solver, which is about 12 % faster on the extracted stage with readings within 1 uV. ngspice runs no .noise under KLU, so the noise command selects its default solver again.

## Metal minimum area at the gate contacts

While the core was drawn (commit dacdc21), Magic's full DRC rules flagged metal pads under the minimum-area rules, among them the met1 pads of the generators' gate contacts where a gate took no strap. Every gate row now has a met1 strap above and below the device over each run of equal gates, so no pad is left alone, although the bottom straps join nothing new. The core passed DRC with Magic's full rules and the PDK's KLayout deck in the CI runs of commits bd15308 and 4c314c2.

## Feedback capacitance read through the open amplifier

The model's first capacitance deck drove the outputs of the stage in the sampling state and read cf as 0.534 pF, against 0.500 pF from the capacitors and a settled gain of 4.000. In that state the amplifier is open with its outputs held together by the reset switch, and its response carries part of the output swing back to the top plates, which the ratio counted as capacitance. With the amplifier removed from the same deck cf read 0.500 pF (both runs at tt and 27 C, outside the testbenches). cs and cf now come from the sampling network alone (benches/model_caps.cir), and only the rest of the top plate comes from the stage in that state.

## Doublet row blind to a slow doublet

With boostp's compensation capacitors drawn at ten times their size (1.5 pF), its doublet slowed to about 17 ns against a main time constant of 9.5 ns at ss and 85 C, and the error at 90 ns rose from 0.029 % to 0.072 %. The doublet row gave no figure at any of the six settle points. Its main time constant came from the tail of the full-scale step, which a slow doublet no longer leaves as one exponential, and the per-loop fits took that time constant as their hint. The doublet row now takes both terms from a two-exponential fit of the output's response to the ±12.5 mV steps, the fit that the specification names, and the per-loop fits on the folding and upper folding nodes are printed beside it. Fitted again on the same waveforms, the row reads 1.49 to 1.78 with the fault and 0.17 to 0.30 without it (the settle runs of the fault study, and the CI run of commit 4c314c2).

## Settling in 70 ns against the noise margin

The 70 ns stretch row and the 5 % noise margin both hang on the 2 pF of MIM load on each output, and were tried at three loads. All runs were on the extracted core, with the settle testbench at ss and 85 C and at ff, 1.7 V, 85 C with high R and C, and the noise testbench at ff and 85 C and at ff, 1.7 V, 85 C with low R and C.

| Load a side | 70 ns error, ss 85 C | 90 ns error, ss 85 C | 90 ns error, high R and C crossing | noise, ff 85 C | noise, low R and C crossing |
|---|---|---|---|---|---|
| 1.5 pF | 0.074 % | 0.012 % | 0.015 % | 127.4 uV | 128.9 uV |
| 2.0 pF (kept) | 0.163 % | 0.029 % | 0.034 % | 123.7 uV | 125.1 uV |
| 2.5 pF | 0.319 % | 0.065 % | 0.074 % | 120.8 uV | 122.2 uV |

The main time constant at ss and 85 C follows 4.65 ns + 2.55 ns/pF times the load, and the amplifier's noise power falls as one over the load plus 1.83 pF. From these, the 70 ns row needs at most about 1.28 pF, where the noise row reads about 130.9 uV at the low R and C crossing, over its limit. The 5 % margin needs at least 2.04 pF at ff and 85 C and 2.26 pF at that crossing, while the 90 ns row allows at most 2.24 pF at the high R and C crossing. No load meets either item without losing a binding row at a crossing, so the load stays at 2 pF and both items stay open (the three builds were made for these runs only; loops at ff and −20 C kept every margin at all three loads).

## Planted fault lost to a refused doublet fit

In the CI run of commit 2111edd the fault check did not catch the crossed CMFB references. Under that fault the output's small steps at tt and 85 C and at ff and −20 C are no two exponentials, the new doublet fit refused them (the terms cancel), and the settle testbench's post script stopped with an error, which voided those runs and their settling figures with them. A run with no value does not count as caught. A refused doublet fit now leaves only the doublet without a figure (commit 6227e61). The post script run again on that fault's waveforms gives 0.124 % and 0.232 % at 90 ns at those two points and 0.335 % at ff and 85 C, against 0.05 %.

## Reference pin driven far above the supply

The first power-up and enable testbenches for the datasheet fed iref from an ideal 10 uA source, as the startup and biasramp testbenches did. While en is low the bias generator gives that current no path, and the source drove iref to about 70 V at tt and 42 V at ff, from where it had to fall once en rose (first runs of the enable testbench, outside CI). The reference current now comes from a source that falls to zero over the last 0.2 V below the supply, as a mirror's output would, in every testbench with en low (ds_powerup, ds_enable, startup and biasramp). startup_cm moved from 4.93 to 4.86 mV and startup_bias from 6.04 to 5.95 % at ss (CI runs of commits 4c314c2 and 2111edd).

## Slew rate read from the feedthrough kick

The model's first slew rate was the steepest slope of the ±0.7 V steps within 30 ns of the clock edge, which is the kick that charge through the capacitors gives the output as p2 closes, 0.35 ns after the edge, and not the amplifier's current. The slope is now taken once the output is back from that kick at its level at the edge, which gives 73 V/us at tt (CI run of commit 2111edd).

## Held amplifying phase lost on a mismatch sample

At ff, 1.9 V, −20 C with low R and C, mismatch sample 1 of the loops testbench found its operating point with the outputs at 1.05 and 1.11 V, 130 mV above vcmo, and the inputs at 1.0 V instead of vcmi, so the testbench refused the sample. Newton failed from ngspice's zero start, gmin and source stepping failed too, and ngspice fell back to a transient to find an operating point. That transient stops long before the 10 GΩ servo on cmc and the 100 MΩ input paths have settled. The nominal run and sample 2 converged directly. A .nodeset in benches/p2hold.cir starts the outputs at vdd/2 and the inputs at vdd/3, and the same sample then converges through gmin stepping to 0.7 mV from vcmo, with the nominal run and sample 2 unchanged to the last printed digit (the sample's deck run again by hand with the sign-off run's ngspice start-up file).

## Start-up figure set by the solver tolerance

startup_cm at ff read 2.70 mV at ngspice's default reltol of 1e-3, against 4.2 mV in the power-up testbench at reltol 1e-4. At reltol 5e-4, 2.5e-4 and 1.25e-4 it read 3.41, 4.24 and 4.18 mV (startup testbench at ff on the working tree over commit 4ee3f4a), so the figure only stops moving below 2.5e-4. The startup testbench now runs at reltol 1.25e-4, and `make startup-tolerance` runs it again at half of that at tt, ss and ff.

## Trim routine passing parts it could not trim

The production trim routine took a measured step of 0.3 to 2.0 mV a code at the input and clamped its code to ±15. A DAC whose bit 3 is dead reads 0.373 mV a code from codes 0 and +15, so a part with +3.0 mV of offset was trimmed to code −8, where the DAC gives nothing, and kept its +3.0 mV. An offset of +30 mV was clamped to code −15 and left +18 mV. Readings went through float(), which also takes "1_2e-3", non-ASCII digits and "nan". The routine now refuses a step outside 0.6 to 1.0 mV a code at the input, a part whose nearest code lies beyond ±15, and a reading that is not an ASCII decimal number in volts, and each refusal carries its reason. A dead bit 0 or 1 still reads inside the window (0.75 and 0.69 mV a code for a 0.8 mV DAC), because two readings cannot tell it from a small step.

## Trim span read on one side

The offset command took the DAC's step and span from codes 0 and +15, so the half of the DAC behind the sign bit was never read in sign-off, although the span row holds the range each way. The command now also reads code −15 in the same transient, right after the routine's reading at +15, and dac_span_mv is the smaller side. From +15 to −15 only the sign bit changes and the DAC currents stay on, so the first period already reads within 0.3 uV of the settled value, where a change from code 0 to +15 overshoots by 0.15 mV at the input and needs about six periods. The reading costs three periods, 1056 of 11 328 time points at tt with nominal devices, against 2125 points and a reading still 0.7 uV off for six periods at the end of the trim transient.

## Amplifier gates floating with en low

With en low the bias generator turned its own lines off, but cmc, vcmo and the boost amplifiers' outputs on the cascode gates kept whatever charge they held, and the inner nodes of the vbn and cmref diodes (bnx, crx) were pushed to about −0.24 V by their falling gates. On the standby testbench at ff after a run with en high, cmc sat at 0.55 V on the steering devices, bnp and bnn at 0.76 to 0.80 V and bpp and bpn at 0.43 to 0.51 V, and the supply current was still falling (1.39 uA over the last three periods of 3 us, 0.094 uA below the three before; standby testbench at ff on commit 4ee3f4a's netlists). Minimum devices in kirb_bias, gated by en and its complement, now hold cmc, bnp, bnn, bnx and crx at ground and bpp and bpn at vdd. vcmo was first held at ground, which added 0.28 uA at ff because the divider's pfet switch then leaked across the full supply. It is held at vdd instead, where the divider's nfet switch takes the supply and leaks 0.2 nA (DC operating point with en low at ff, 1.55 against 1.26 uA in all). After 8.45 us with en low the standby testbench now reads 1.41 uA at ff, still 0.3 % below the three periods before, where commit 4ee3f4a's netlists read 1.23 uA with p1 held.

## Disabled stage held in p1

request1 was NOR(clk1, enb), so en low requested p1 and held p1 and p1e high. The input switches stayed closed and each input kept its 2 pF sampling capacitor, with the top plates on vcmi at ground. On the standby testbench at ff the input drew 1.62 uA peak from a 0.2 V differential sine at 1.25 MHz. request1 is now NAND(clk1, en), built as request2, and every phase is low with en low. The same input then draws 0.026 uA. With en high the clocks testbench at tt puts p1's rising edge 83 ps earlier and its falling edge 10 ps later than before (working tree over commit 4ee3f4a).

## Slow doublet read as the main loop

The two-exponential fit of the small step named the larger term the main loop. A synthetic settle record with a main loop of 8 ns and a doublet of 12 ns carrying 55 % of the small step read tau_main_ns 12 and doublet_ratio 0.667, and the doublet row passed where the true ratio is 1.5. The output alone cannot tell the two terms apart once the smaller carries a large share, and the full-scale step's tail gives no independent label, because a slow doublet of that size dominates it. When the smaller term carries more than a quarter of the small step, the slower term is now taken for the doublet, so such a record reads 1.5 and fails the row. The drawn core's doublet shares are 3 to 9 %, and its figures at tt, ss and ff at −20 C and 85 C and the planted slow-doublet fault's at ss (1.49 and 1.73) are unchanged (settle testbench on commit 4ee3f4a's netlists).

## Missing step read as settled

With the outputs held flat where the −1.0 V step should be, the settle testbench's post script printed final_neg_v 0.999955 and error_pct from the +1.0 V step alone. It now refuses the run when any of the ±1.0 V and ±0.7 V steps ends more than 1 % from its level, after the output of the last plain period's p2 (no input) is subtracted, so a mismatch sample's offset is not taken for a missing step. Under the crossed CMFB references the worst step is 0.82 % off at ff and 85 C, and every run keeps its figures.

## Doublet under the output's floor

At ff, 1.7 V, 85 C with low R and C, mismatch sample 1, the output's small step is one exponential of 8.29 ns down to its floor (second term −4.3e-7 V), so the doublet row had no figure. The boost loops' doublets are still resolved on the nets they hold (2.23 ns on the folding nodes, 3.04 ns on the upper folding nodes). The row now reads the slower of the two over the output's time constant, 0.367, and the settle testbench prints doublet_from_loops 1 beside it. This is a reading on the nets that share the output's poles, not a proven bound. If either loop's fit is refused as well, the row has no figure and fails. Sample 2 keeps its figure from the output (0.282).

## Noise integrated over a short record

The noise figure integrated whatever span .noise gave it, and the ff record cut at 100 MHz read 121.0 uV instead of 123.7 uV. input_noise_uv now refuses a record that does not reach from 1 kHz to 1 GHz.

## Top plates floating at the initial point

In the CI run of commit 61c5c52 the offset testbench refused ff mismatch sample 11: at its first reading, at 1.8 V and 27 C, both outputs sat at 0.15 V, 748 mV below vcmo, and stayed there. Every testbench that starts with the supply on begins its transient from a DC operating point taken with clk1 and clk2 low, where the top plates touch only capacitors, the pair's gates and off switches, and their level is left to leakage and gmin. In that sample's libngspice session the operating point put topp at 24 V and topn at 2.0 V. The top-plate switch cannot take that charge back below its gate, so the pair stayed off, vcmi was pulled up to 1.3 V in every p1, and the common-mode loop held the outputs at the bottom (the sample's deck run again by hand with the sign-off run's ngspice start-up file; ngspice in batch mode found a different operating point for the same deck and recovered). The same sample passed in the CI run of commit 4ee3f4a, before the devices for en low were added to the bias and clock generators; which change moved the operating point was not traced. The stage, settle, offset, standby, clocks and enable testbenches now hold both top plates at vdd/3 in the operating point with .ic, close to vcmi, where the first p1 puts them anyway, and a pytest case requires that of every stage testbench whose supply starts on. Sample 11 then reads 0.87 mV untrimmed and 0.096 mV trimmed, and the stage testbench at tt moves from 0.00094598 to 0.0010844 %FS. The testbenches that ramp the supply from 0 V start every node at 0 V and need no such hold.

## Gain testbench refusing mismatch samples

In `make crossings` on commit 68043aa the gain testbench gave no figure for sample 1 at three of the five crossings: its output servo missed the differential target by 0.85 to 1.25 mV and the testbench refused the point. The amplifier's inputs were held at vcmi exactly, so a sample's own offset of 1 to 2 mV was held by the servo's 5 mS instead of being cancelled at the inputs, as the stage's feedback cancels it. The testbench now steps vac's DC value, as it steps cmc, until the servo carries no differential current, and prints that input correction with each point. Every point then lands on its target, the nominal runs move by less than 1 uV of input and keep their gain to the printed digit, and ff, 1.9 V, −20 C sample 1 reads 105.2 dB at −0.7 V against 105.3 dB before (gain testbench at that crossing with two samples). The samples' gain at ±0.7 V stays well under the nominal run's, 105 to 106 dB against 121 dB there, with the servo carrying no differential current, so the drop belongs to the mismatched amplifier and not to the testbench; which devices cause it was not traced. The gain row is judged without mismatch.

## Doublet ratio above 1.0 on two mismatch samples

In `make crossings` on commit d3ad241 the output's two-exponential fit read a doublet ratio of 1.24 at ff, 1.9 V, −20 C sample 2 (a term of 7.92 ns carrying 2.9 % of the small step, against a main loop of 6.37 ns) and 2.20 at ff, 1.7 V, 85 C with low R and C sample 2 (18.2 ns, 0.07 %). In the same runs neither boost loop shows a doublet slower than 3.61 ns on the nets it holds, and the other sample at each crossing reads 0.18 and 0.24. The cause is not established: the 7.92 ns term lies near the common-mode loop's 8.6 ns (1/(2π f) of its 18.5 MHz unity-gain frequency in the loops testbench of the same sample), and the fit cannot tell such a term from the boosting doublet. No fix has been made; the doublet row is judged without mismatch, and both samples stand in signoff/pending as crossing_doublet.

## Gate contacts of short devices left open

LVS of the first trim DAC found its trim pins driving floating gates, and the first common-mode feedback layout left half of its switch gates off p1 and p2. At l = 0.15 um the PDK's transistor generator puts the gate contacts of a multi-finger device alternately below and above the diffusion, and the shared row procedure wires only the upper strap, so every second finger kept its gate to itself. Every device at l = 0.15 um is now drawn as single-finger cells, wide ones as several in parallel. The same rows then failed met1 spacing and area in both DRC decks: at the 0.44 um stripe pitch of l = 0.15 um the kit's via procedure puts 0.36 um met1 pads 0.08 um apart, and a one-finger gate strap is 0.080 um² against 0.083 um². The row procedure now draws such vias with their wider enclosure along the stripe and grows a short strap outwards to the area rule (layout/kirb_draw.tcl), which leaves kirb_ota's rows, all at l = 0.35 um or more, as they were.

## N-wells too close in the clock generator and the bias

The first clock generator and bias layouts failed nwell.2a in both DRC decks. Two pfet cells on vdd stood 0.5 um and 1 um apart, and wells closer than 1.27 um must be merged even on the same net. The cells now abut, so their wells merge.

## Clock generator slowed by its own wiring

In the first drawn clock generator p1e fell 2.60 ns before p1 and p2 rose 2.53 ns after clk2 at tt, against 0.85 ns and 0.34 ns on the schematic without wire loads (clocks testbench of signoff/kirb_clkgen.toml, runs while commit 8608317 was prepared). Joining every inner net through a column in a side channel put 12 to 20 fF on the l = 0.8 um nodes of the delay line and the guards, against the 2 fF that the schematic's estimates assumed. Each inner net is now joined by a met4 jumper among its own stubs, which leaves about 6 fF a node, so that p1e falls 1.40 to 2.33 ns before p1 and p2 rises 0.40 to 1.46 ns after clk2 over tt, ss and ff, inside the clock generator's own rows (the same testbench on the drawing of commit 8608317). A small cell of two such inverters drawn the same way also shows about 5 fF, so the schematic's 2 fF was too low from the start; the sizes were kept, because shorter delay inverters would leave p1e less than 0.5 ns ahead of p1 on the schematic at ff.

## Resistor dummies not drawn by the generator

The PDK's res_high_po generator ignores its dummy parameter, so the first bias layout had no dummy bars beside the vcn resistor and the vcmo divider. The dummies are drawn as extra bars with both ends on vss, which LVS drops as shorted devices.

## Bottom plates shorted in the sampling array

The first LVS of kirb_sampler, while commit abcf8bc was prepared, found botn and botp joined. In the rows where the far-column units of both sides reach the other side's trunk, their two met4 jumpers overlapped at the row's centre. They now sit 1.5 um above and below it.

## Charge gain split between the sides

The first extracted sampler read a charge gain of 3.994 on one side and 4.014 on the other at tt (sampler testbench). The output reset's tracks shared a track stack with the bottom plates, so in p2 the shorted bottom plates took 10 fF of coupling from voutp and 7 fF from voutn and passed the difference to both top plates. The reset now has a row of its own, and every top-plate bus spans both output trunks and both inner columns, which brought both sides to 3.9990 to 3.9995 at tt, ss and ff (sampler testbench, runs while commit abcf8bc was prepared).

## Top-plate hold lost after a reset

While commit abcf8bc was prepared, the sampler testbench first read 1.7 pF of top-plate capacitance, because ngspice's reset after an alterparam discards an earlier alter of a source, and the top plates were held 0.27 V below vcmi. Holding them on vcmi itself fails as well, since vcmi jumps 18 mV when p1e opens and takes about 200 ns to recover. The testbench now holds the top plates with a source set to vcmi's operating point after the reset.

## Clock kick on the difference signal from the common-mode feedback

With the drawn common-mode feedback in the stage, every p2 opened with a kick of −80 uV on the differential output, which decayed with the main loop (common-mode step testbench at tt, core and common-mode feedback extracted, the other blocks schematic, while commit 8608317 was prepared). The clock tracks ran from their columns on the left side only, so they crossed the met4 columns of crp_out and crp_cmc but not those of crn_out and crn_cmc. The clocks now have a column on each side, and the kick fell to 9 uV. The same change first put p1b next to cmc and raised the kick on the output common mode from 6 to 17 mV, so the two switch rows now stand 2 um apart, which takes the p1b coupling to cmc from 3.6 to 1.5 fF.

## Start-up probes lost with the bias drawn

Once kirb_bias was listed with its layout, the biasramp and startup testbenches stopped with "no such vector" on their probes of the bias devices' currents, because the extracted netlist renumbers its devices. The testbenches now read the reference current through a series source and two testbench copies of the vbn and vbp diodes, each with its drain held at the level of the diode's own drain, so start-up is judged from outside every drawn block.

## Common-mode trace from an asymmetric core layout

Every difference signal of the extracted core carried a slow term that followed the common-mode loop, about 40 times the schematic's (finding 16 of the design review). In the common-mode step testbench at tt, with only the core extracted (runs on copies of the configuration while commit 56048e6 was prepared), the differential output 30 ns into each p2 sat 0.64 uV from its final value, against 0.06 uV on the schematic. Two runs on copies of the extracted netlist located it: with every parasitic capacitor replaced by the mean of itself and its mirror image (p and n nets exchanged) the trace fell to 0.09 uV, and with the boost amplifiers' junction areas made equal as well to 0.04 uV. The largest differences were foldn's 4.3 fF to boostn's common-mode node and upn's 4.7 fF to boostp's, against 0.3 fF and 0.2 fF on the other side, and 4 to 5 fF more from foldn and upn to the rails. The boost amplifiers' common-mode nets had a column on one side only, the boost rows were not mirror images of themselves, the cascode rows stood in the order p n n p, and each row's track stack put the n nets' tracks below the shared rails, so their stubs crossed tracks that the p stubs did not. The rows are now drawn as mirror images of themselves with p and n exchanged, every net that is not one of a pair has a column on both sides, a pair's tracks stand side by side above the shared ones, and MIM units right of the axis are placed flipped. foldp and foldn now differ by 0.4 fF in 146 fF and upp and upn by 0.8 fF in 100 fF, and the trace 30 ns into p2 is 0.27 uV, against 0.64 uV on the old layout and 0.06 uV on the schematic. The boost amplifiers' input pairs keep their common-centroid finger order, which cannot mirror onto itself with p and n exchanged; drawn mirrored instead, they read 0.77 uV.

## Model agreement lost to a slow p1e edge

With every block extracted, model_agreement read 0.0210 %FS at ss against 0.02 (sign-off run of commit 8608317 with the sampler listed). The transistors' ±1.0 V steps at ss and −20 C ended 0.02 % above the gain that the sampling network's capacitors give, while the model takes its gain from those capacitors. With the clock generator's schematic in place of its extraction the excess went away (settle testbench at ss and −20 C, final_v 0.99998 V against 1.00005 V). The drawn wiring on p1e had slowed its falling edge from 0.09 to 0.17 ns (clocks testbench at ss), and a slower edge lets the top-plate switches' channel charge split between the top plates and vcmi in a way that depends on the signal, which acts as a gain. The p1e driver is now twice as wide (6 um nfet, 12 um pfet), which gives final_v 0.99995 V and model_agreement 0.0145 %FS at ss (model testbench on a copy of the configuration with the doubled driver). p1e still falls 1.39 to 2.31 ns before p1 over the corners (CI run of commit 0a7e417).

## Offset testbench refusing a part at the DAC's ends

With the p1e driver doubled, the offset testbench refused tt mismatch sample 30 and its ff twin: at code +15 the output common mode sat 20.5 mV above vcmo, past the 20 mV at which the held-p2 testbenches refuse an operating point (sign-off run of commit abcf8bc). The same session's readings ranged from 11.6 mV at code 0 to 20.5 mV at the DAC's ends, and over the 30 samples at tt from −0.9 to 11.6 mV at code 0 (a copy of the testbench that prints the common mode at every reading). The DAC's full current at code +15 or −15 enters one folding node, and the common-mode loop answers through cmc, so the output common mode moves by about 9 mV there. The part itself is legal: the specification holds the clocked stage's output common mode to 25 mV (startup_cm). The offset testbench now refuses a reading at 25 mV, and the held-p2 testbenches keep 20 mV.

## Input common mode reaching the output through the drawn sampler

The own row cm_step, which steps both inputs from 0.9 V to 1.3 V and 0.5 V, read 211 to 364 uV at the output on the extracted stage against a limit of 140 uV and about 2 uV with the sampler's schematic (sign-off run of commit abcf8bc). Runs of the common-mode step testbench at tt on copies of the stage whose extracted sampler had one pair of capacitances at a time made equal showed the cause: the two top plates' totals to the bottom plates (94.80 and 94.55 fF) made no difference, while their capacitance to vss (52.89 and 50.38 fF) and to vcmi (5.20 and 4.81 fF) together accounted for 254 of the 281 uV, and the bottom plates' to vdd (7.14 and 4.48 fF) for most of the rest. topp's met4 trunk ran 17.5 um further beside the vss ring than topn's, only topp's track ran beside vcmi in the top-plate switch row, and only botp's track beside vdd in the input row. Both trunks now start at the lowest bus, the two top-plate tracks and the two input tracks each share one level, one on each half, the bottom-plate tracks change places at the axis, and the bottom-plate trunks run past the top bus so that both top plates cross them alike. The row then reads 1.0 to 1.7 uV at tt, ss and ff, and every p and n pair of the sampler's nets agrees within 0.03 fF but voutp and voutn to vdd (3.45 and 5.10 fF, worth under 1 uV). The first extension of the bottom-plate trunks ended 0.3 um from the wide vss met3 across the centre channel, which both DRC decks refused (0.4 um from met3 wider than 3 um).

## Start-up not counted at ss

With every block extracted, `make characterize` gave no start-up time at ss, after power-up or after en rises (commit 007b678). The datasheet counts start-up to the first p2 end from which the output common mode stays within 5 mV of vcmo, and at ss the drawn stage's common mode settles 5.03 mV from vcmo. The startup_cm row holds the same common mode to the specification's 25 mV and reads 6.8 mV at ss. No fix has been made: the count keeps its 5 mV window, and the datasheet gives no start-up time at ss.

## Common-mode feedback row that read its own settling

The first testbench of kirb_cmfb alone read the change of cmc over a 50 mV step of the output common mode, 6 us after the step, and gave 0.87 at tt against the 1.0 that the refresh must reach. The core's two steering gates put 2.6 pF on cmc against 0.2 pF of refresh capacitance, so cmc follows with a time constant of about 14 periods, and the figure measured the testbench's length, not the block (runs while commit 88c0ed9 was prepared). The testbench now holds the outputs at vcmo ± 0.5 V for 60 periods and reads cmc against cmref at the end of p2, with a second row that the last five periods move it by at most 500 uV; no row of the block was ever committed on the first reading.

## Noise read through the MIM overlap

The extracted sampler put 23 fF between each 0.5 pF unit's top and bottom plates beside the MIM device itself, 4.6 % of the unit (extracted kirb_sampler, commit abcf8bc). The PDK's Magic rules count met4 over met3 at 84 aF/um² even where the MIM's top plate lies between them and shields the two in silicon, so the extracted Cs and Cf read high and the kT/C term about 3 % low. A unit drawn with 20 % contact coverage carried 6 fF instead of 22 fF in a scratch extraction, but the sampler's buses connect to the whole top plate, so the units keep full coverage. The noise testbench now also gives the figure without that wiring, held by the own row noise_bound, and the extraction's overlap stands in signoff/pending as a 'tool:' row.

## Settling lost to the clock generator with longer phases

Every testbench drove clk1 and clk2 high for 95 ns with 5 ns gaps, the shortest phases that the specification allows. With both clocks high for 100 ns (complementary) the settle row's 1.0 V step read 0.0735 % at ss, 1.7 V, 85 C, 90 ns after clk2 rises, against 0.05 %, and 0.0597 % with 97.5 ns phases (settlegap testbench on commit 3d8ccfb; 0.0486 % with 95 ns phases). p2 could rise only after p1e had fallen (0.70 ns after clk1), the delay line's two l = 0.8 um inverters had brought p1 down (2.37 ns later) and the release detector and its guard of two more had passed (2.17 ns), 6.5 ns after clk1 fell on the drawn block at ss and 85 C (its clocks testbench with complementary clocks, run on copies of the drawn block). At ss the guard set p2's start even with 5 ns gaps (clk2 to p2 1.48 ns at 85 C and 1.49 ns at −20 C, against 0.50 ns at tt).

Three changes were tried, each with the settlegap and settle testbenches at ss and 85 C and the noise testbench at ff and 85 C on the extracted blocks (working copies of commit 3d8ccfb; the unchanged stage's noise is the CI run of commit 0a7e417):

| Change | 100 ns phases | 97.5 ns | 95 ns (settle) | noise, ff 85 C |
|---|---|---|---|---|
| none | 0.0735 % | 0.0597 % | 0.0486 % | 122.8 uV |
| 1. delay line and the p1-to-p2 guard at l = 0.35 um | 0.0593 % | 0.0482 % | 0.0450 % | |
| probe, not kept: change 1 with 10 % more current in every branch fed from vbp | 0.0436 % | | 0.0330 % | 123.3 uV |
| 2. change 1 with 1.75 pF instead of 2 pF of MIM load a side (kept) | 0.0383 % | 0.0309 % | 0.0287 % | 124.6 uV |

Change 1 leaves p1e 0.64 ns ahead of p1 and p1 1.16 ns ahead of p2 at ff with complementary clocks, against the clock generator's own 0.5 ns and 1 ns, and p2 then rises 4.15 ns after clk2 at ss and 85 C. The same gates take about 1.7 times as long there as at ff, so no sizing that keeps those two rows at ff brings p2 within the 2 ns of clk2 that the amplifier's settling at ss and 85 C allowed. The probe put 2 uA more into the vbp diode (a 2 um finger beside its mirror), which also moved the bias generator's replica levels; the bias generator's own row read 21.4 % against 20 % at ss, mismatch sample 7, and the settling gained less than from the smaller load, so it was not kept. The 1.75 pF load speeds the main loop by about 7 % (9.66 ns against 10.33 ns at ss and 85 C) and costs 1.8 uV of noise at ff and 85 C, 126.0 uV at the ff crossing with 1.7 V, 85 C and low R and C (noise testbench on the same copy).

The delay line and the guard now take part of their delay from the drawn wiring: on the schematic, which carries no wire loads, p1e leads p1 by 0.30 ns at ff and p1 leads p2 by 0.40 ns with complementary clocks (clocks testbench with --schematic on the same copy), and the clock generator's rows judge the drawn block. The settle testbench's steps are now also run with 97.5 ns and 100 ns phases by the own row settle_gap, and the clock generator's own rows with complementary clocks.

Design review
=============

The plan was reviewed twice before circuit work, each time from the specification and the plan alone. Every case below was worked by hand on the plan, and each one that held is kept here with its fix and the testbench or run that covers it. The result column names the run that gave it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 18 14

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - vcmo = vdd/2 is 0.85 V at 1.7 V and 0.95 V at 1.9 V, 50 mV from a fixed 0.9 V, and a current-times-resistor reference moves by about 125 mV with res_high_po.
     - fails a row
     - The output common mode stays at vdd/2 so that the ADC range tracks the supply with equal headroom to both rails. Start-up is judged against vcmo.
     - startup, cm_error_mv against vcmo at every corner
     - met, 3.1 to 4.7 mV (signoff run on commit 15d597e)
   * - An NMOS sink sized for gm below gm1/2 needs about 0.75 V of overdrive at 300 uA, but the folding node sits near 0.2 V, so the sink falls into triode and the gain collapses.
     - blocks the design
     - No gm rule on the sinks. Sinks and sources stay saturated with Vdsat at most 0.17 V, the sinks at L = 2 um for flicker noise, and the noise budget carries their gm with the γ of a single-device run.
     - gain and noise testbenches at every corner; gamma deck at 85 C
     - gain met, 107.8 dB worst; noise met, 126.1 uV at ff and 85 C (signoff run on commit 15d597e); γ of the sink 2.24 (make gamma on commit 6d075e3)
   * - The 1.0 V settling step ends at 0.35 V and 1.35 V per side at 1.7 V, outside a stack budgeted for ±0.7 V, so cascodes and boost amplifiers lose headroom.
     - fails rows
     - The output stack is budgeted for 0.35 to 1.35 V per side at 1.7 V. The gain testbench reports ±1.0 V (dc_step_db), the settle testbench reports final_v, and the doublet fit uses the full-scale step.
     - settle final_v held to 1.0 V ± 1 % by a goal; gain dc_step_db
     - final_v 0.99996 to 1.0000 V, dc_step_db 89.9 dB worst at ss and 85 C (signoff run on commit 15d597e)
   * - With vcmi at 0.3 vdd the PMOS pair's sources need about 1.7 V at ss and −20 C, so the tail has no headroom.
     - fails rows at ss
     - vcmi is taken from a replica of the pair's Vsg hung 0.37 V below vdd, so the tail keeps most of that drop at every corner and vcmi follows the threshold (0.29 V at ss and −20 C, 0.62 V at tt and 85 C). The top-plate switches are NMOS.
     - gain and settle rows at ss −20 C; gain testbench prints tail_vsd
     - tail_vsd 0.31 to 0.39 V, 0.36 V at ss and −20 C; vcmi 0.285 V there (signoff run on commit 15d597e)
   * - With p2 held for AC or noise, the amplifier inputs and cmc touch only capacitors, gates and off switches, so the operating point is left to gmin and the outputs can sit at a rail.
     - blocks four rows
     - The p2-held testbenches add bench-only DC paths and a slow servo on cmc, and give no figure when the output common mode is more than 20 mV from vcmo.
     - loops and noise testbenches; a pytest case with a rail-stuck operating point
     - op_cm_mv −0.93 to +0.30 mV at every corner; the pytest case passes (signoff run on commit 15d597e)
   * - A 20 us clocked supply ramp and four offset readings a sample with CMFB settling bring CI to 300 to 350 CPU minutes.
     - blocks CI
     - Bias start-up is judged on a 50 us ramp with clocks held, common-mode start-up on a 5 us ramp with clocks running, and the 20 us ramp is a recorded make target. Each offset sample runs in one ngspice session.
     - testbench CPU table in the README; CI wall time
     - .ci/run 303 s wall and 38 CPU minutes on 8 cores, spec group 296 s wall; offset 18 CPU s a sample (.ci/run on a clean clone of commit d07c3e4)
   * - A 1 TΩ path across Cf pulls the held-p2 amplifier inputs towards vcmo instead of vcmi. At ss and −20 C the PMOS pair is then starved, and a phase margin measured there is too optimistic. ngspice's default gmin is also 1 TΩ.
     - hides a failing row
     - Each DC path carries a bench source of vcmi − vcmo and is 100 MΩ, 10⁴ times below 1/gmin and stiff against junction leakage at 85 C. The testbench also checks the input common mode against vcmi.
     - loops and noise testbenches, printed op_cm_mv and op_incm_mv
     - op_incm_mv −0.6 to −2.5 mV (signoff run on commit 15d597e)
   * - The sampled noise was taken as 2kT/Cs, but opening p1e freezes the charge on Cs, Cf and the amplifier input together: 2kT(Cs + Cf + Cin)/Cs², 85 uV instead of 70 uV at nominal MIM.
     - fails the noise row
     - The kT/C term uses the top-plate capacitance measured in the sampling state with p1e open, and Cs measured through the same network.
     - noise command
     - Ctop 2.61 to 3.49 pF measured, kT/C term 82 to 91 uV (signoff run on commit 15d597e)
   * - At ss, 1.7 V, −20 C and a source common mode of 1.1 V both devices of a standard-Vt transmission gate are near or below threshold, and no testbench looks away from 0.9 V.
     - fails within the stated range
     - The p1 and p2 switches use low-Vt devices, and the stage testbench also runs at 0.5, 1.1 and 1.3 V input common mode at ss.
     - row function_incm in signoff/kirb.toml
     - met, 0.0073 %FS worst at ss and 1.1 V (signoff run on commit 15d597e)
   * - The plan states vout = −4 vin, but with Cf on the vinp side closing to voutp the circuit gives +4, so a testbench written from the text could agree with swapped outputs.
     - inverts the image
     - The gain is stated as +4, and the stage testbench compares the signed output with +4 (vinp − vinn).
     - stage testbench; a pytest case with an inverted output
     - the stage testbench compares with +4 and meets function_tt; the pytest case with an inverted output fails the comparison as intended

First transistor cut
--------------------

The whole stage on schematics was reviewed device by device, with its testbenches and their post-processing, and rerun on a clean clone together with runs at crossings outside the three corners, a longer offset reading and a clock-phase deck. The cases below held. Results come from the runs named in each row, every one on the extracted amplifier core.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 18 14

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - After slewing the output settles as one exponential, so the doublet row had no figure, and at two crossings the fit kept a 12.8 ns and a 15.0 ns term at about 1e-5 of the step, which read as a doublet ratio of 1.32 and 2.32.
     - fails a row
     - A 12.5 mV input step that never slews ends the settle testbench, and the doublet row fits the output's response to it to two exponentials. boostn is also fitted on the folding nodes and boostp on the upper folding nodes, each as a main term, a doublet and a slow common-mode trace, from two starts that must agree within 25 %. A term under the fit floor is refused.
     - settle testbench, row doublet at every corner and crossing; the fourth planted fault; pytest tails with a doublet at 0.2 and 2 times the main time constant recovered within 5 %, and a term under the floor refused
     - met, doublet_ratio 0.172 to 0.304 at the six corners, 1.49 to 1.78 with the planted fault (CI run of commit 2111edd); the pytest cases pass
   * - Each offset reading ended at the fourth p2, before the switched-capacitor CMFB had settled, and a reading at the twelfth p2 moved by up to 38 uV.
     - biases three rows
     - The first reading is taken at the twelfth p2, each later one six or seven periods after the code changes, as the median of the last three p2 ends, and a reading is refused while the output common mode still moves by more than 1 mV a period. A second reading four periods later is compared with each one.
     - offset command, settle_check_uv on every sample
     - later reading within 4.4 uV at ss, 1.4 uV at tt and 1.1 uV at ff over all 90 samples (CI run of commit bd15308)
   * - The trim DAC stepped 0.58 mV a code (±8.7 mV) against about 0.8 mV (±12 mV).
     - misses a block requirement
     - The DAC's unit sources went from 2.2 um to 3.1 um, for 1.55 uA a unit at 4 uA of reference.
     - offset command, own rows dac_step (0.6 to 1.0 mV) and dac_span (at least 10 mV) at every corner and sample
     - met, 0.72 to 0.86 mV a code and 10.8 to 12.9 mV each way over the 90 samples (CI run of commit bd15308)
   * - The noise row had 3 % margin on schematics (126.1 uV at ff and 85 C), and the drawn core adds capacitance at the amplifier inputs and folding nodes.
     - risk to a row
     - The folding nodes were raised from 0.22 V to 0.27 V at ff and 85 C through the vcn divider resistor, which keeps the sinks' excess noise down.
     - noise command on the extracted core at every corner and crossing
     - met, 123.7 uV at ff and 85 C, 4.8 % under the limit and short of the 5 % aimed for (CI run of commit bd15308); 125.1 uV at the ff crossing with 1.7 V, 85 C and low R and C (make crossings)
   * - startup and biasramp read device currents inside kirb_ota by instance name, and the extracted netlist is flat and renamed.
     - blocks two rows
     - Both testbenches read the bias branches of kirb_bias, the boost outputs' common mode against vcn and vcp, and the folding level and cmc against their references, all outside the drawn core.
     - startup and biasramp testbenches on the extracted core
     - met, startup_cm 4.9 mV and startup_bias 6.0 % worst, both at ss (CI run of commit bd15308)
   * - benches/p2hold.cir repeats the top level's wiring by hand, so a change to kirb.spice would not reach the loops and noise testbenches.
     - silent divergence
     - A pytest case compares the two netlists net for net, apart from the probes.
     - tests/test_p2hold.py
     - passes, and its cases with swapped nets, a probe in the wrong loop and a missing block are found
   * - The pending list named three planted faults, and four are needed.
     - omission
     - Four faults are planted: crossed CMFB refresh references, the p2 release detector fed from p1, a p-side cascode gated from the n-side boost output in the layout, and boostp's compensation drawn at ten times its size, which moves the model's doublet time constant from 1.45 ns to 13.1 ns at tt.
     - [[fault]] entries in signoff/kirb.toml and signoff/kirb_ota.toml
     - function_tt 2.44 %FS, doublet 1.49 to 1.78 and an LVS mismatch on the cascode's gate (CI run of commit 2111edd); the crossed CMFB references gave no settling figure at two points in that run and are caught once more on commit 6227e61 (doc/failures.md)
   * - The crossings of slow and hot, fast and cold, fast and hot at 1.7 V, and passives opposite to transistors had not been run.
     - open
     - ``make crossings`` runs the stage, settle, gain, loops, noise, biasramp and offset testbenches at five crossings with two mismatch samples.
     - make crossings, figures in the README
     - every row met at the five crossings (make crossings on the design of commit bd15308), noise 125.1 uV worst at ff, 1.7 V, 85 C with low R and C; settle_70ns (stretch) missed at both crossings with high R and C; two of ten mismatch samples give no figure for one testbench, listed as pending

Second reading of the signed-off stage
--------------------------------------

The signed-off stage was read again, block by block, with its testbenches, post scripts and production trim routine, and the post scripts and the routine were fed synthetic and damaged records. The cases below held and were mended. Each result names its run; CI runs are on a clean clone with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 18 14

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - startup_cm at ff read 2.70 mV at ngspice's default reltol and 4.2 mV in the power-up testbench at reltol 1e-4, so the row's figure depended on the solver tolerance.
     - measurement uncertain
     - The startup testbench runs at reltol 1.25e-4. At reltol 1e-3, 5e-4, 2.5e-4 and 1.25e-4 ff read 2.70, 3.41, 4.24 and 4.18 mV (working tree over commit 4ee3f4a), and halving 1.25e-4 moves the row by at most 0.016 mV.
     - startup row; ``make startup-tolerance``
     - 4.3265 and 4.3351 mV at tt, 5.0115 and 5.0270 mV at ss, 4.2015 and 4.2054 mV at ff (make startup-tolerance on commit 68043aa); row met, 5.01 mV worst, at ss (CI run of commit d3ad241)
   * - At ff, 1.9 V, −20 C sample 1 the loops testbench refused its held-p2 operating point, 130 mV above vcmo: Newton and both stepping methods failed and ngspice fell back to a short transient.
     - a bench that cannot measure a legal part
     - A .nodeset in the held-p2 circuit starts the outputs at vdd/2 and the amplifier inputs at vdd/3.
     - loops, boostcm and noise testbenches at every corner and crossing sample
     - that sample converges 0.7 mV from vcmo, the nominal run and sample 2 unchanged to the printed digit (the sample's deck by hand); every sample gives its loops figures (make crossings on commit d3ad241)
   * - At ff, 1.7 V, 85 C with low R and C sample 1 the output's small step was one exponential down to the fit floor, so the doublet row had no figure.
     - a bench that cannot measure a legal part
     - Under the floor the row reads the slower boost loop's doublet on its own nets over the output's time constant and prints doublet_from_loops 1. This is a reading on nets that share the output's poles, not a proven bound.
     - settle testbench; tests/test_post.py
     - 0.367 on that sample (settle testbench on commit 4ee3f4a's netlists); in make crossings on commit d3ad241 every sample gives a doublet figure from the output itself, and two read above 1.0 (1.24 and 2.20), listed as crossing_doublet in signoff/pending
   * - The gain testbench held the amplifier's inputs at vcmi, so a mismatch sample's offset was held by the output servo, which then missed its target by up to 1.25 mV and the sample gave no figure.
     - a bench that cannot measure a legal part
     - The testbench steps the input's DC value until the servo carries no differential current, as it steps cmc for the common mode.
     - gain testbench at every crossing sample
     - every sample gives a gain; 89.2 dB worst with mismatch, at ff, 1.7 V, 85 C with low R and C sample 1, against 106.0 dB nominal there (make crossings on commit d3ad241)
   * - Every testbench that starts with the supply on took its initial point with both phases low, where the top plates float; ff sample 11 of the offset testbench started topp at 24 V and held both outputs 748 mV below vcmo.
     - a bench that cannot measure a legal part
     - The stage, settle, offset, standby, clocks and enable testbenches hold both top plates at vdd/3 in the initial point with .ic.
     - tests/test_benches.py; offset testbench at every sample
     - found in the CI run of commit 61c5c52; that sample reads 0.096 mV trimmed (offset testbench at ff with twelve samples); every offset row has its 90 figures, 0.40 mV trimmed and 0.94 mV at the corner worst (CI run of commit d3ad241)
   * - The README gave single-device width checks and the joined netlist's speed with no run behind them.
     - a claim without its evidence
     - ``make widths`` and ``make joined`` reproduce both, and the README quotes their output.
     - make targets
     - pfet at L = 1 um: 10 um carries 5.45 % more current per micron than 200 um; nfet at L = 2 um: 15 um 0.39 % more than 10 um (make widths); same stage error on both netlists, 73.6 s against 140.2 s of CPU time (make joined on commit 68043aa)
   * - With en low, cmc, vcmo, the cascode gates and two inner bias nodes floated, so the steering devices and cascodes stayed on and the supply current with en low depended on history.
     - standby current depends on history
     - Minimum devices in kirb_bias, gated by en and its complement, hold cmc, bnp, bnn and the inner nodes at ground, and bpp, bpn and vcmo at vdd.
     - standby testbench at tt, ss and ff after 1.55 us with en high; own row standby_current (at most 3 uA)
     - 0.046, 0.035 and 1.41 uA at tt, ss and ff after en high (CI run of commit d3ad241); en-low start 0.0056, 0.0002 and 1.26 uA at tt, ss and ff (make characterize on commit d3ad241)
   * - request1 was NOR(clk1, enb), so en low held p1 and p1e high, and a disabled stage kept its 2 pF sampling capacitors on the column bus.
     - a disabled stage loads the bus
     - request1 is NAND(clk1, en), built as request2, so every phase is low with en low.
     - own rows standby_phases (at most 0.1 V) and standby_input (at most 0.2 uA); planted fault with request1 left on NOR
     - phases at most 0.059 mV and input current at most 0.030 uA with en low (CI run of commit d3ad241); the planted fault fails standby_phases, 1.7 to 1.9 V
   * - A slow doublet that carries more than half of the small step swapped the fit's labels: 8 ns main loop and 12 ns doublet at 55 % read 0.667 against 1.5.
     - a row that cannot fail
     - When the smaller term carries more than a quarter of the small step, the slower term is taken for the doublet.
     - tests/test_post.py; planted fault with boostp's compensation at ten times its size
     - records with a slow doublet carrying 30 to 70 % of the small step read the true ratio, above 1.0, or give no figure, and fail the row (pytest); the planted fault reads 1.49 to 1.78 (CI run of commit d3ad241)
   * - The production trim accepted a step of 0.3 to 2.0 mV a code (a dead bit 3 reads 0.373 mV and was trimmed to −8), clamped +30 mV to code −15, and parsed "1_2e-3" and non-ASCII digits.
     - accepts bad input
     - kirb/trim.py refuses a step outside 0.6 to 1.0 mV a code at the input, a code beyond ±15 and a reading that is not an ASCII decimal number in volts, each with its reason; make trim-yield counts refusals.
     - tests/test_trim.py; make trim-yield
     - dead bits 2 and 3, +30 mV and the garbled readings are refused (pytest); no model instance refused, 100 % yield at tt, ss and ff (make trim-yield on the CI run of commit d3ad241); a dead bit 0 or 1 still reads inside the window, stated in the datasheet
   * - The post scripts' clock edges could move (P1_END 94 to 60 ns, P2_END 195 to 150 ns, the +1.0 V edge by 5 ns, the 70 ns reading to 90 ns) without a test failing.
     - tests that cannot catch a swapped edge
     - Known-answer tests build their records from the decks' own clock sources, parsed from the PWL, and assert error_pct and error70_pct against the analytic response; stage() is tested with a known offset, gain error and supply current.
     - tests/test_post.py
     - each of the four mutations fails three tests (scratch copies of benches/post.py, run while commit 61c5c52 was prepared)
   * - With the outputs held flat where the −1.0 V step should be, the settle script printed final_neg_v 0.999955 and judged the +1.0 V step alone.
     - a row that judges half its stimulus
     - The settle script refuses a run in which a ±1.0 V or ±0.7 V step ends more than 1 % from its level, after the output with no input is subtracted.
     - tests/test_post.py
     - the damaged records are refused (pytest); every settle run in the CI run of commit d3ad241 keeps its figures
   * - The offset testbench read the DAC only at codes 0 and +15, so the sign bit's half was never read.
     - a figure measures half its row
     - The same session reads code −15 after the routine's two readings; dac_span_mv is the smaller side and the step is printed from both.
     - offset command; rows dac_step, dac_step_neg and dac_span
     - steps 0.75 to 0.85 mV a code on both sides of code 0, and 11.2 to 12.7 mV on the smaller side, over the 90 samples (CI run of commit d3ad241)
   * - The boost amplifiers' own common-mode loops had no phase margin figure, and the noise figure integrated whatever span it was given.
     - a stability the specification asks to show
     - benches/boostcm.py breaks each boost amplifier's common-mode loop at its gates and probes it; input_noise_uv refuses a record that does not span 1 kHz to 1 GHz.
     - own row boost_cm_phase_margin (at least 45°) at −20 C and 85 C; tests/test_netlist.py and tests/test_measure.py
     - 78.4° worst, at tt and −20 C (CI run of commit d3ad241); the cut record is refused (pytest)
   * - Only the core was drawn: the sampling network, whose ratio sets the gain and whose capacitance sets kT/C, and the common-mode feedback, bias, trim DAC and clock generator were schematics with estimated wire loads, so the product had no layout beyond the core.
     - blocks delivery
     - Every leaf block is drawn by its own Magic script under layout/ and judged by its own configuration of kind analog (DRC in both decks, LVS, extraction and its own rows at tt, ss and ff). signoff/kirb.toml lists every leaf with its layout, so every row of the stage runs on extracted netlists, and no estimated wire load is left in spice/. The assembly into the macro is still open.
     - signoff/kirb_sampler.toml, kirb_cmfb.toml, kirb_bias.toml, kirb_trimdac.toml, kirb_clkgen.toml and kirb_ota.toml; every row of signoff/kirb.toml
     - every block's configuration SIGNOFF PASS, and every row of the stage met on the extracted blocks but the stretch row settle_70ns, with settle at 0.0486 % (ss, 85 C) and model_agreement at 0.014 %FS after the p1e driver was doubled (CI run of commit 0a7e417); the macro's assembly stays open in signoff/pending
   * - Every difference signal of the drawn core carried a slow common-mode trace about 40 times the schematic's, handled by subtracting the odd part of two steps, with its source unknown.
     - measurement floor
     - Traced by runs on copies of the extracted core with its parasitic capacitors made mirror-symmetric (trace 30 ns into p2 from 0.64 to 0.09 uV) and its boost amplifiers' junction areas equalised as well (0.04 uV), against 0.06 uV on the schematic. The core is drawn again with every row the mirror image of itself with p and n exchanged, columns on both sides for every net that is not one of a pair, and a pair's tracks side by side above the shared ones (doc/failures.md). A common-mode step testbench prints the differential output that an input common-mode step leaves, extracted against schematic.
     - common-mode step testbench (cm_step_uv, cm_trace_uv), own row cm_step; the README's common-mode step table
     - trace 30 ns into p2 at tt 0.27 uV with the redrawn core alone extracted, against 0.64 uV before and 0.06 uV on the schematic (common-mode step testbench on copies of the configuration); with every block extracted cm_step 1.0 to 1.7 uV against 1.9 to 2.4 uV on the schematic, and cm_trace 1.8 to 4.2 uV against 0.16 to 0.22 uV, most of it the drawn stage's pedestal settling (CI run of commit 0a7e417 and `signoff sim --schematic` on it)
   * - The sign-off table labelled every row "on the schematic" although the stage simulated the extracted core.
     - a label that misreads the netlist
     - Read again once every leaf was drawn: the deck rows now read as met on extracted netlists, and the command benches (noise, offset, model, boostcm) were labelled "on the schematic" only because they listed kirb_boostn and kirb_boostp, which have no layout of their own since they are drawn inside kirb_ota. They now list the drawn blocks alone, and no row simulates a schematic, so no 'tool:' row is needed.
     - the status column of signoff run signoff/kirb.toml
     - every row of signoff/kirb.toml reads met or missed on extracted netlists, none on the schematic (CI run of commit 0a7e417)
   * - kirb_ota.spice writes the sources and the tail as 80 identical 10 um instances.
     - readability
     - Optional, and not taken in this change: the schematic keeps its repeated instances, which LVS and the mismatch samples read as before.
     - none
     - not done
   * - Testbenches ran only 95 ns phases; with 100 ns phases the step missed settle at ss, 85 C.
     - fails a row
     - Shorter clock-generator delays; 1.75 pF output load.
     - own row settle_gap
     - 0.0383 % worst (CI run of commit 9d5e03a)
   * - The trim steps named no conversion count; the README timed settling from p2, not clk2.
     - misleads a user
     - Readings average at least 64 conversions; settle counts from clk2.
     - none (documents)
     - datasheet trim steps 2 and 3; README settle row

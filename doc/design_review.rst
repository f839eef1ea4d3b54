Design review
=============

The plan was reviewed before design work by reading it against the requirements,
working each case by hand. The table keeps every finding, what was changed, and
the bench or run that covers it. Rows R1 to R11 come from that review. Rows C1
to C3 come from a second reading of the plan and were checked against the first
transistor circuit. Rows D1 to D4 come from a review of the changes made while
building the first circuit (the test_en pin, the comparator without a separate
common-gate stage, the OTA switch wells on VHI, the bias generator, level
shifters, gate drivers and DAC unit), by a reviewer who read only the
requirements, the plan and the list of changes, and worked the cases by hand.
Rows Q1 to Q7 come from a review of the first circuit, made by rerunning its
sign-off on a clean clone and by short runs beside it. Rows P1 to P9 are finds
made here while closing those rows, drawing the core, and building the staged
sequencer and the model. Rows N1 to N7 come from a review of the changes made
to the plan while building the staged sequencer and the model (coarse stage to
a quarter of the code, the reset synchroniser, test_en clearing the run, the
comparator's REF capacitor, the width table by decade, xtrtol in the program
bench), by a reviewer who read only the requirements, the plan and that list,
and worked the cases by hand from the plan's own figures. Rows S1 to S5 come from
a review of the drawn core, made by rerunning its CI on a clean clone and by
programming a fresh cell outside the project. Rows U1 to U9 are finds made
here while closing those rows. Rows V1 to V4 come from a review of the supply
circuits, made by rerunning their CI on a clean clone and by breaking the new
circuits with short decks at the three corners. Rows X1 to X6 are finds made
here while closing those rows (the supply monitor block, mission mode and the
DAC's start-up buffer). Rows W1 to W10 come from a review of
those changes by a reviewer who read only the requirements, the plan and the
list of changes; the figures in them come from decks run here while closing
the rows. Rows Y1 to Y4 are finds made here while rerunning the records of this
release. Row Z1 is a find made here by programming with a capacitor on IREF.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - ss_cold, 100 nA, from 90%: the servo point falls to VPP - 1.74 V, injection
       drops to about 1 pA and the run needs 300 to 390 pulses, past the 255-pulse
       FAIL. ff_hot steps 1.5 to 1.8% a pulse.
     - blocker
     - Bias FET in its own well on NS, Ib·R_deg of 0.2 V, and a pulse width loaded by
       the tester from a table by VPP, temperature and target, made at typical
       process (tables/t_inject.csv, ``make width-table``).
     - Rows program_every_corner (DONE from 90% at every corner) and
       programmed_error (within ±3%, five samples a corner) on the program bench,
       which prints the pulse count. ``make crossings`` adds VPP 5.5 V at -40 C and
       5.0 V at 85 C. A sweep of pulses to DONE over VPP and temperature is open,
       pending key pulses_over_vpp_temperature.
   * - R2
     - ff_hot, code 16 and 31: the CG must reach VPP - 0.23 V, the OTA stopped at
       VPP - 0.3 V, so the servo opens.
     - major
     - OTA swing to VPP - 0.15 V, bias FET at five times the read FET's current
       density, bias drain on VDDA while programming.
     - Row cg_headroom (program.cg_margin_mv, VPP less the highest CG while
       injecting, at least 0 mV) at every corner, and ``make program-code31`` for
       code 31 at ff_hot, where the CG comes nearest VPP.
   * - R3
     - VDDA up while VPP is at 0 V or ramping: the VWP-to-VPP pFET and its well
       diode conduct from VDDA into the program pin.
     - major
     - VHI = max(VPP, VDDA) from two cross-coupled pFETs biases every VPP-side well
       and supplies the VPP-rail level shifters.
     - boot bench in three supply orders (VPP last, absent, first) prints
       vpp_backfeed_ua and the FG shift over the power cycle, and ``make vpp-sweep``
       and ``make vpp-edges`` give the VPP pin current in mission mode. The current
       on fast VPP edges is open, listed as vpp_fast_edge.
   * - R4
     - 10 nA: while the read drain is parked the mirror gate droops and recovers
       inside the integration, moving the decision point by +4.5%.
     - major
     - The DAC is steered into the mirror input while the read drain is parked.
     - verify_10n and verify_1n start from a program phase and strobe a fixed time
       after the read drain returns.
   * - R5
     - ff_hot, worst of 5 samples: overshoot, DAC, comparator and settling add to
       3.2 to 3.55%.
     - major
     - Width table keeps the step near 0.3%, the bias FET does not inject, random
       terms in quadrature.
     - programmed_error with 5 samples at each corner.
   * - R6
     - Every pulse: with the loop open the OTA slews to a rail and the injector turns
       on with the FG about 2 V low, drawing about 0.2 mA.
     - minor
     - The OTA follows VREF while its loop is open (tracking state, from the bias
       drain control), and two clocks of servo settling pass before the injector
       drain steps.
     - Row programming_current (prog_current.total_ua, VPP plus VDDA current over
       a whole program phase with its transitions, at most 60 uA at tt). The bench
       also prints peak_ua, whose source at a switch step is not traced (open, not
       listed), and the program bench prints fg_step_mv, the FG excursion at the
       injector-drain step.
   * - R7
     - rst_n during injection flips every switch at once.
     - minor
     - Reset and stop leave the program state in reverse order, one clock a pair.
       START during a run is ignored. rst_n clears the run and status at once
       through a reset synchroniser. test_en low forces the switches through
       their output gates and clears the switch register and run control at
       once, so they stay off when test_en returns without a clock.
     - seq_bench (reset and rst_n stop in the middle of a fine and of a coarse
       pulse, test_en low with the clock stopped, START during a run) and
       seq_reset (four power-up cases from all X, unknown_outputs 0).
   * - R8
     - Cell programmed at VDDA 3.3 V and used at 3.0 or 3.6 V: FG-to-VSS
       capacitance moves IOUT by several percent.
     - minor
     - FG as the MIM top plate, FG route over the VWP well, C(FG to VSS) at most
       0.5 fF (0.3 fF estimated in the schematic).
     - fg_cell row fg_to_vss (extracted FG capacitance to VSS, at most 0.5 fF).
       ``make mission-supply`` reads IOUT at VDDA 3.0 and 3.6 V after programming
       at 3.3 V, and is not a row.
   * - R9
     - bias_loop with the FG returned to a fixed source: the CG has no DC path and
       the .ac reads a false margin.
     - major
     - FG returns through 1 TH to k·V(CG) + (1 - k)·V(VWP) + Q/CT, so the loop closes
       at DC.
     - bias_loop prints cg_op_v, ns_op_v and dc_gain_db beside pm_deg.
   * - R10
     - ss_cold program transient at the old pulse count takes 4.5 to 6.3 CPU minutes.
     - minor
     - Width table cuts the pulse count, the transient stops at DONE plus 40 us.
     - CI wall time, printed by .ci/run and recorded in the README.
   * - R11
     - 1 uA, ss_cold: gm/I falls and the run FAILs near 94.6%.
     - major (stretch)
     - Width by target decade (tables/t_inject.csv holds 1 nA to 1 uA), OTA swing
       to VPP - 0.15 V.
     - Stretch row model_range (worst model error from a fresh cell over 1 nA to
       1 uA, at most 3%, every corner) and ``make program-1u`` (transistors, 1 uA
       from 90% at ss_cold). Still open for the 1 uA decade at ss_cold, not
       listed.
   * - C1
     - A fresh cell (Q near 0) reads almost nothing, and 255 pulses of the table
       width move the FG by about 0.1 V, so it can never reach 100 nA. Every
       transistor row starts at 90%.
     - major
     - Staged programming: coarse (code >> 2, 64 times the width), medium
       (floor(7 code / 8), 8 times), fine (code, the table width), each stage
       with a limit of 255 pulses.
     - make model-ladder: a fresh cell reaches DONE at codes 8 to 31 at every
       corner, nominal and five samples (model).
   * - C2
     - Without the tester clock, reset cannot walk the switches into the mission
       state, and flip-flops that power up at random can leave TEST or the read
       drain in the program state.
     - major
     - test_en pin on the sequencer: held low, it forces every phase control, the
       comparator controls and TEST to the mission state without a clock. The
       ordered exit applies while it is high.
     - seq_bench (test_en low with the clock stopped) and seq_reset. The
       program bench holds test_en low through reset and reads IOUT in mission mode
       before START.
   * - C3
     - IOUT measured after DONE with VPP still on can pass while removing VPP
       shifts the FG through parasitic capacitance to VPP and VHI wiring.
     - major
     - The program bench removes VPP after DONE and measures IOUT only then. It
       prints iout_vpp_on_na as well. Shielding the FG from VPP and VHI is a layout
       rule for the drawn cell.
     - Rows programmed_error (IOUT in mission mode with VPP removed) and
       vpp_removal (IOUT change when VPP is removed, at most 0.1%), on the core
       with fg_cell, fg_switches and read_mirror extracted.
   * - D1
     - Boot: the DAC gate line (about 11 pF) has no start-up assist and settles
       through IREF alone, so the DAC may read 25 to 45% low at the 100 us strobe
       and a cell below target reads as above.
     - major
     - No assist built yet. The boot bench strobes at 100 us with the cell 5% below
       target as well as 5% above, so a slow DAC shows as a wrong decision.
     - Rows boot_decision (100 nA) and boot_10n (10 nA) at every corner, each in
       three supply orders and with test_en late, with the cell 5% above and 5%
       below the target. ``make boot-1n`` gives the wait to a correct decision at
       1 nA.
   * - D2
     - The boot bench would only boot a programmed cell, where a low DAC gives the
       expected decision.
     - major
     - Wrong for this bench: it boots the cell 5% above and 5% below the target.
     - boot bench, rows boot_decision and boot_10n. Every case boots the cell 5%
       above and 5% below the target, and a wrong decision on either side counts
       in errors, which must be 0.
   * - D3
     - verify_10n: counted from the first exit clock of the program phase, the
       strobe lands at 54 us, past the 50 us limit.
     - major
     - The read phase is counted from the read drain's return to the cascode (p_rd
       low), when the read path is connected. The bench strobes 50 us after that
       edge, so reset and mirror recovery fall inside the 50 us.
     - verify_10n prints strobe_us, the strobe's delay after p_rd falls.
   * - D4
     - Level shifter at ss, -40 C, VDDL 1.62 V, VHI 5.0 to 5.5 V: the pull-down might
       not overcome the wider pFET load, so the latch would never enter the program
       state.
     - major
     - Not a fault in simulation: the schematic flips in 3.5 ns at 5.0 V and 2.4 ns at
       5.5 V and comes up with OUT low.
     - tests/cases/level_shifter_ss_cold.sp.
   * - Q1
     - With injection off, one program phase moved the FG by 26.6 uV at reltol
       1e-4 against a true step of 237 uV, so every step was about 25% high.
     - blocker
     - reltol 3e-6 for every transient in the sign-off configuration and for the
       width table. At 1e-5 the drift at ff_hot was 6.7% of the fine step, at
       5e-6 3.4%, at 3e-6 2.1%. Gear integration gave 9.8%. With the whole core
       extracted, 5e-6 still gave 5.4% in the first phase at tt (note on the
       first program phase).
     - Row solver_drift holds the drift bench's FG change per program phase with
       injection off to 5% of the fine step, at every corner on the extracted
       core.
   * - Q2
     - The program transient took 525 CPU s at tt and 19 to 55 minutes at
       ss_cold, CI 63 minutes. The DAC was 517 of about 790 devices.
     - blocker
     - DAC of one fingered stack a bit: 93 MOSFETs with the start-up assist,
       against 517. Code 16 rechecked by the matching deck. ``set xtrtol`` was
       not used, since it blew up a run before.
     - The program bench prints cpu_s and points_per_pulse, ``make program-ss-cold``
       runs the slowest corner with five samples, and .ci/run prints the CI wall
       time, which the README records.
   * - Q3
     - ss_cold sample 4 stopped on "Timestep too small" at a gate-driver node and
       sample 2 drove the FG to -15 V. A run with VPP 0.15 V off its source still
       ended DONE.
     - major
     - The record checks reject a supply node more than 50 mV off its source and a
       pulse step more than three times the run's median, besides the rail check.
       Gate-driver nodes carry their extracted capacitance. Reruns of the old
       circuit did not repeat either failure, so which change removed it is not
       established (note on the ss_cold sample time step).
     - Row programmed_error at ss_cold with five samples (also
       ``make program-ss-cold``), where the program bench fails any record the
       checks reject. Unit tests of the supply, step-spread and rail checks in
       tests/test_fgbench.py.
   * - Q4
     - IOUT rose about 0.5% when VPP was removed after DONE, because the
       always-on Iref2 flowed through the VDDA well switch and VWP moved.
     - major
     - Iref2 runs only while the well is on VPP (enable in series with its sink),
       and the VDDA well switch is twice as wide.
     - Row vpp_removal holds the IOUT change when VPP is removed after DONE to
       0.1% at every corner (program bench, extracted core).
   * - Q5
     - With ideal references the boot row passed without any DAC start-up.
     - major
     - The boot bench's IREF and IBIAS scale with VDDA and lose compliance near
       0 V. The DAC has a start-up assist on its gate line.
     - Rows boot_decision and boot_10n at every corner, with IREF and IBIAS that
       scale with VDDA. The boot bench prints dac_strobe_error_pct, and
       ``make dac-start`` starts the DAC alone from a discharged state.
   * - Q6
     - Staged programming: medium code, coarse stage at the slowest rate, codes
       under 8.
     - major
     - Medium code floor(7 code / 8); FAIL with count 0 only when no stage pulsed
       since START; ladder of 64, 8 and 1 times the width with 255 pulses a stage.
       The datasheet gives codes 8 to 31 and the programming time at each corner.
     - make model-ladder (every code and corner, nominal and five samples, and
       at 2.5 times the rate); seq_bench cases for stage skips, medium
       overshoot and each stage's limit; the planted medium-code fault.
   * - Q7
     - i(VIOUT) alternates by 1.6% between time points after a switch step.
     - minor
     - Every current figure is a mean over whole clock periods.
     - tests/test_measure.py (mean_between on a known waveform).
   * - P1
     - The DAC start-up assist compared the gate line with a fixed 100 nA, so at a
       10 nA reference it stayed on and the DAC gave 43 nA. verify_10n missed at
       ss_cold and at every crossing.
     - major
     - The assist lets go near 3% of the 100 nA point. At 1 nA it still stays on.
       The old margin of two to one also let mismatch hold it on in ff_hot sample 3,
       which programmed to +11.3%.
     - Row verify_10n at ss_cold, its bench at the four crossings
       (``make crossings``), programmed_error at ff_hot with five samples, and the
       stretch row verify_1n at every corner.
   * - P2
     - The first drawn fg_cell gave the FG 0.65 fF to VSS against 0.5 fF, from
       fringe to the substrate at every FG edge with no neighbour.
     - major
     - Every FG edge has a CG or VWP shape beside it on its own layer: 0.063 fF.
       k falls from 0.937 (schematic) to 0.920 (extracted, tt).
     - fg_cell row fg_to_vss, and its planted fault (shield strapped to VSS).
   * - P3
     - The read mirror's output differs by 0.12 to 0.18% between SUM and IOUT,
       over the 0.1% verify-against-mission budget.
     - minor
     - Not fixed. The programmed-error row, which includes it, stays within
       ±3% with wide margin.
     - benches/mirror_steer.sp, which no target runs (note "Read mirror output
       differs between SUM and IOUT"), and mirror_sum_over_iout_pct from the model
       bench. Open, listed as mirror_verify_against_mission.
   * - P4
     - The last-pulse step at fast process is 0.57 to 0.63% (ff_hot), over the
       0.5% that binds at tt, because the width table is made at typical process.
     - minor
     - None needed for the row, which binds at tt (0.33%). The programmed error
       at ff_hot includes it.
     - program at ff_hot and the crossings.
   * - P5
     - The DAC's fingered l=1 cascode trips the kit's Dsub model check at -40 C,
       which the sign-off header switches off.
     - minor
     - None. Not traced further. Every sign-off run has the model check off
       (ng_nomodcheck in the header that signoff writes), so the device is simulated
       as at the other corners.
     - dac_match at ss_cold, which runs with the check off.
   * - P6
     - The program bench's FG step was 280 to 290 uV a pulse at tt against a
       converged 256 to 259 uV: its XSPICE devices make ngspice force trtol to
       1, and the extra time points leave false charge. The drift bench, with
       no XSPICE device, did not see it. Found by the model comparison (36
       pulses against 33).
     - major
     - The program bench sets xtrtol=3: steps of 257.5 to 261.3 uV at tt. xtrtol=7
       gave 257 to 259 uV but blew up a whole CI run at ff_hot sample 4 (caught
       by the rail check).
     - model_pulse_count at tt, which reads the difference; program at every
       corner with samples.
   * - P7
     - The comparator's reset charge stepped SUM less than REF because the DAC
       and mirror outputs load SUM with about 50 fF: +127 pA of offset at tt
       with the 100 nA timing, +43 pA with the 10 nA timing.
     - minor
     - 50 fF of MIM on REF: 27 pA and 9 pA.
     - benches/cmp_offset.sp (make cmp-offset, 20 samples a corner).
   * - P8
     - test_en raised again with the clock stopped brought every switch control
       back on at once, and the run went on when the clock returned.
     - major
     - test_en low clears the switch register and run control asynchronously.
     - seq_bench case test_en_no_clock.
   * - P9
     - IOUT follows temperature strongly with the charge held: after programming
       at 25 C, -80% at -40 C and +119% at 85 C (tt).
     - minor
     - None in this design. No requirement bounds it, and a trim meant for one
       temperature is programmed at that temperature. The datasheet gives it.
     - make temp-drift.

   * - N1
     - From the plan's slowest ss_cold step (0.077% a fine pulse), a fresh cell
       needs 212 to 309 coarse pulses to a quarter of code 16, past the limit of
       255; the 1 nA and 10 nA decades worse.
     - blocker (as reported)
     - Not confirmed. The width table and the current circuit step faster than
       the first circuit: the model, with its steps from block simulations at each
       corner and sample, needs at most 157 coarse pulses at 100 nA. At the 1 nA
       and 10 nA decades model_range reaches DONE at ss_cold (381 and 364 pulses
       in all, nominal); samples of those decades were not run.
     - make model-ladder; model_range.
   * - N2
     - floor(7 code / 8) is 77.8% of code 9, so the fine stage of code 9 needs
       about 275 pulses at the slowest sample.
     - major (as reported)
     - Not confirmed at 100 nA: code 9 takes 121 fine pulses at ss_cold, and no
       code more than 142 over the samples. floor((7 code + 4) / 8) was not
       tried.
     - make model-ladder.
   * - N3
     - At 1 uA the read FET's Vsg takes the CG past the OTA's swing at VPP
       - 0.15 V, so the servo point and the table's 1 uA width no longer hold,
       and a model with a fixed rate passes falsely.
     - major
     - Partly. The model now takes a third injection rate from a transient at the
       1 uA charge (70% of the 100 nA rate at ss_cold), but it does not follow the
       servo's loss of range within a run. The 1 uA transistor run at ss_cold
       brought the CG within 7.9 mV of VPP and did not reach DONE in its window.
       The datasheet does not claim 1 uA at ss_cold.
     - make program-1u; model_range. Open for the 1 uA decade at ss_cold, as in
       R11, pending key program_1u_ss_cold.
   * - N4
     - xtrtol=3 is not shown to keep the program bench's false charge within 5%
       of a fine step at the slow corner.
     - major
     - Checked at two corners against a transient of the same pulses at reltol
       1e-6: tt +1% (259.5 against 256 to 259 uV), ss_cold +3.0% on average and
       +4.1% at most (128.3 uV, 126.6 to 129.7 uV, against 124.6 uV). ff_hot was
       not checked, and no row holds it.
     - Note "False charge in the program bench from the forced trtol" in
       doc/failures. No row measures the program bench's own false charge, so
       ff_hot is open, pending key program_false_charge_ff_hot.
   * - N5
     - t_verify of 46 and 196 cycles puts the strobe on the 50 us and 200 us
       limits with no margin.
     - minor
     - Not changed. verify_10n and verify_1n strobe 50 and 200 us after the read
       drain returns, as the rows say; the sequencer's own strobe time against
       the read drain was not measured.
     - verify_10n, verify_1n.
   * - N6
     - rst_n held with the clock stopped in a pulse leaves the injector drain on,
       injecting about 24 uV a microsecond into a cell that cannot be erased.
     - minor
     - p_id is gated by the synchronised reset, so rst_n takes the injector
       drain back at once, the first step out; the rest step out with the clock.
     - seq_bench cases reset_fine, reset_coarse and reset_no_clock.
   * - N7
     - The plan's budgets (ss_cold at most 80 pulses, 1.4 times spread, 0.5%
       overshoot, CPU time) disagree with its own first-circuit figures, and
       DAC mismatch at 1 nA alone nearly fills the stretch row.
     - minor
     - The datasheet and README give the measured figures in their place: 54 to
       72 pulses at ss_cold, last step 0.51 to 0.59% at ff_hot, longest run
       816 CPU s. The model takes the DAC's bits from each sample's own block
       simulation, so its mismatch enters with samples; the 1 nA decade misses
       for the start-up assist long before mismatch.
     - CI; model_range.
   * - S1
     - Mission mode with VPP tied to VDDA: both selector pFETs have Vgs = 0, VHI
       sags to 3.25 V at ff_hot (VDDA 3.6 V), and the parked read-drain switch
       leaks about 5 nA into IOUT, +5.3% at 100 nA.
     - major
     - fg_switches gains two selector switches and a supply comparator on VHI,
       which picks VDDA until VPP is about 22 mV above it (15 to 38 mV over
       corners and 40 mismatch samples) and returns near +3 mV. Each switch
       driver also needs its own supply, so no switch closes onto an absent
       one. The VHI reservoir grew to 30 x 30 um. Static VHI error at most
       37 mV; the dip while the selector changes side is 48.9 mV at ff_hot and
       133.9 mV at ss_cold, against 50 mV, and stays listed.
     - Row vpp_tied holds IOUT with VPP tied to VDDA after DONE within 0.1% of
       VPP at 0 V (program bench, every corner), and ``make vpp-sweep`` gives VHI,
       the pin currents and IOUT over VPP. The dip at the selector's change of side
       is open, listed as vhi_switch_over.
   * - S2
     - VDDL lost during a pulse with VPP on: the level-shifter latches hold the
       program state and the cell keeps injecting (+2.8% for 100 us at tt).
     - major
     - A VDDL monitor on VHI in bias_gen pulls every level shifter's OUT low
       when VDDL falls below about 0.8 V. Every switch is back in the mission
       state 0.45 to 0.70 us after VDDL starts to fall. The datasheet gives the
       power-down order.
     - Row vddl_loss at every corner, the boot case vddl_drop (VDDL lost in a fine
       pulse), and rows vddl_brownout, vddl_trip_low and vddl_trip_high for a sag
       of VDDL. Planted faults vddl_monitor_unconnected and vddl_reference_short,
       and ``make supply-monitor`` for the trip points and delays over mismatch.
   * - S3
     - The kit's corner Vth shift scales with an instance's width, so the
       single-finger bit 0 reads +3.6% at ss and -2.9% at ff against the
       16-finger reference, in the model's bits, dac_match and the ladder.
     - minor
     - target_dac_unit, built of single-finger stacks, serves dac_match and the
       model's bit shares. The whole circuit keeps the fingered DAC, whose
       code 16 is free of the artefact. Code 1 now reads -0.14 to -0.15%.
     - dac_match; model; ``make model-ladder`` (note "Stage ladder in the model").
   * - S4
     - The level-shifter power-up case read OUT after VDDL had forced it, so it
       could not fail; with VDDL absent OUT floated at 1.3 to 1.6 V.
     - minor
     - The VDDL monitor holds OUT low with VDDL absent, and OUT carries 50 fF
       for VH below the monitor's own threshold. The case ramps VH over 100 us
       with the gate-driver load and reads OUT before VDDL rises: 0.072 and
       0.073 V, against 1.25 and 1.39 V without the pull-down.
     - ``make smoke`` (tests/cases/level_shifter_ss_cold.sp).
   * - S5
     - A tt program pulse cost about 3,400 time points, so CI stood at 31 minutes
       before six more blocks are extracted.
     - major
     - The points go to a 3 ns cascade of small nodes at each of 12 steps a
       pulse, held to reltol x chgtol. chgtol 3e-13 restores the floor that
       reltol 1e-4 had. Edge rates, node capacitance, trapezoidal damping and
       gear did not help (note "Cost of a switch step").
     - The program bench prints points_per_pulse beside cpu_s, row solver_drift
       holds the false charge at every corner with chgtol 3e-13, and .ci/run
       prints the CI wall time, which the README records.
   * - U1
     - The smoke target's level-shifter check matched any value below 1 V (its
       pattern accepted e-01), so it could not catch a floating OUT.
     - minor
     - The check reads each figure as a number and holds out_at_powerup below
       0.1 V and both delays at most 200 ns.
     - ``make smoke``.
   * - U2
     - The first VDDL monitor released all 14 level shifters in about 2 ns, and
       the solver took the event in one 3.4 ns step with VHI at 7 V.
     - minor
     - The monitor's output pFET is 0.42/4 (kept in supply_monitor), and
       vddl_loss fails a record with VHI more than 50 mV above both supplies.
     - vddl_loss.
   * - U3
     - With the assist fixed, the off bit switches of the DAC leaked 46 pA at
       85 C, -4.6% of code 16 at a 1 nA reference.
     - minor (stretch)
     - Bit switches at L=4, which costs 0.27% at 1 uA and ss_cold.
     - model_range, verify_1n.
   * - U4
     - The program bench carried -7.7 uV of false charge a pulse (3.0% of the
       step), measured with injection off in the bench's own conditions; the
       drift bench, which has no XSPICE device, read 1.2%.
     - minor
     - With chgtol 3e-13 the same measure reads +3.3 uV (1.3%). The drift bench
       still runs without the sequencer, so it does not see the forced trtol.
     - note "Cost of a switch step"; not a row.
   * - U5
     - The comparator's output latch can start mid-rail in a mission deck with
       its controls low, drawing 60 uA from VDDA at ff_hot.
     - minor
     - Closed. XQOFF, gated by ENB, forces the hold latch low in mission mode,
       whatever it held.
     - Row mission_idle (VDDA current in mission mode beyond IBIAS and IOUT, at
       most 1 uA, VPP at 0 V and tied to VDDA), whose deck leaves the latch to the
       operating point (note "Comparator hold latch rested mid-rail in mission
       mode"). ``make vpp-sweep`` and ``make vpp-edges`` still set it with .ic.
   * - U6
     - The level shifter's own drawn configuration cannot show its state with
       VDDL absent alone, because the monitor sits in another block
       (supply_monitor since the supply monitors were gathered in one block).
     - minor
     - Its bench must drive VDDL_LOST from the monitor or a source when the block
       is drawn.
     - Not built, since level_shifter is not drawn yet, and open, not listed.
       Meanwhile the smoke deck (tests/cases/level_shifter_ss_cold.sp) takes
       VDDL_LOST from supply_monitor.
   * - U7
     - The kit's xhigh_po string in prog_bias has a false solution with its
       inner nodes at tens of volts either way. vddl_loss read 2014 fine steps
       at ss_cold from it, and a boot case passed its decision on such a record
       (1.37 mA out of the VPP pin, FG moved 366 mV).
     - major (records)
     - Every top-level bench fails a record whose string, FG, CG or VWP leaves
       the supplies by more than 0.7 V. The VDDL fall and the boot ramps are
       crossed in steps of at most 50 ns (note "False solution of the
       program-bias string").
     - vddl_loss, boot, program and every bench on the shared transient helper.
   * - U8
     - VHI dipped 148 mV (ss_cold) and 190 mV (ff_hot) below max(VPP, VDDA)
       for tens of ns while the selector changed side, against 50 mV.
     - minor
     - A 30 x 30 um reservoir, then the incoming switch closing first with the
       Schmitt trigger starved: 41.5, 32.0 and 51.7 mV (tt, ss_cold, ff_hot).
       The overlap passes up to 126 uA between VPP and VDDA on a 4 V/us VPP
       edge. Both open, listed in signoff/pending (note "VHI dips when the
       selector changes side").
     - ``make vpp-sweep`` and ``make vpp-edges``, not rows of the sign-off run.
       Both open, listed as vhi_switch_over and vpp_fast_edge.
   * - U9
     - With the selector's comparator lagging a fast VPP edge at ff_hot, VDDA
       fed the program pin through XSEL2 and XSELP while VPP was removed (VPP
       52 mV above its source).
     - major
     - Two pFETs take each added switch off at once when its supply falls a
       threshold below the other (note "Path from VDDA into VPP while VPP is
       removed").
     - program bench's supply check (VPP within 50 mV of its source) at every
       corner and sample, and ``make vpp-edges`` on VPP ramps up to 4 V/us. The
       current through the VPP pin on the fastest edge is open, listed as
       vpp_fast_edge.
   * - V1
     - VDDL browns out to a level between the monitor's trip point and the
       lowest VDDL at which a level shifter follows its input, with VPP at
       5.5 V and the cell injecting. The logic ends the pulse, the shifters hold
       the program state and VDDL_LOST stays low: FG shift -7.07 mV (about 28
       fine steps) at tt and 0.9 V, +13.4% of IOUT at ff_hot and 0.72 V. The
       trip point ran from 0.55 to 1.0 V with VHI and corner.
     - blocker
     - The VDDL monitor moved into supply_monitor and compares VDDL with VREF,
       two thick-oxide Vgs fed from a native device's leakage. With VDDL_LOST
       high every level shifter also opens its OUTB pull-down, so the mission
       state holds with VDDL still partly up (note "VDDL monitor tripped below
       the level shifters' lowest working VDDL").
     - Rows vddl_brownout (worst FG shift over VDDL held at 0.6 to 1.5 V for
       100 us), vddl_trip_low and vddl_trip_high at every corner; ``make
       supply-monitor`` for VHI 3.0 to 5.5 V and 20 mismatch samples a corner;
       planted fault vddl_reference_short.
   * - V2
     - VDDA lost in test mode with VPP and VDDL kept: the comparator reads below
       target at every strobe and the sequencer pulses on to 255 pulses a stage,
       about +67% by hand.
     - major
     - A VDDA monitor on VHI raises VDDL_LOST, and SUPPLY_OK, shifted to VDDL,
       ends an active run in FAIL within three clocks with the reverse-order
       exit; START with SUPPLY_OK low gives FAIL at once.
     - Rows vdda_loss (FG shift after VDDA falls in a coarse pulse) and
       vdda_loss_fail at every corner; the bench prints the switch-off time.
       seq_bench cases for SUPPLY_OK in each stage and under reset; seq_reset.
   * - V3
     - DAC boot at the lower decades: 100 us after VDDA settles code 16 read
       +24.8% (ss_cold) and +40.1% (ff_hot) at 10 nA and +496% to +684% at 1 nA,
       with the overshoot following the VDDA ramp rate.
     - major
     - The slope-released assist became a start-up buffer. The bit stacks sit on
       their own gate line, which a unity-gain buffer drives to the reference
       pin for 110 to 130 us after EN rises, and the pin settles alone from VSS
       (note "DAC start-up kick followed the VDDA ramp rate"). START waits
       100 us after test_en rises.
     - Row boot_10n at every corner (four supply orders, strobe 100 us after the
       later of the supplies and test_en); ``make boot-1n`` for the wait at
       1 nA; dac_start.
   * - V4
     - A 0.1 V/us VPP ramp through VDDA in mission mode opens a 17 to 31 uA path
       between the pins and moves IOUT by +1.1 to +2.1% while it crosses.
     - minor
     - None in this release. The selector's make-before-break passes current at
       every rate from 1 mV/us to 4 V/us, so the datasheet gives no VPP slew
       that meets 1 uA, and every rate stays open.
     - ``make vpp-edges`` over 1 mV/us to 4 V/us; listed in signoff/pending
       (vpp_fast_edge).
   * - X1
     - With VDDA lost and VDDL present the shifters' OUT went low while the
       input still held OUTB low, so every switch turned off rather than to the
       mission state, for 6.6 to 7.3 us until the sequencer's own exit.
     - major
     - XNHOLD in series with the OUTB pull-down, opened by a local inverter of
       VDDL_LOST (note "Switches all off, not in the mission state, after VDDA
       is lost").
     - vdda_loss prints switch_off_us at every corner.
   * - X2
     - After the benches began to reject a transient operating point, several
       supply decks had none: gmin stepping stalled as the monitor's nA nodes
       tipped all fifteen shifters at once. The transient operating point had
       ignored the FG's .ic (2.75 V against 1.91 V).
     - major (records)
     - Every top-level bench gives VDDL_LOST an initial condition of 0 V with
       the FG's (note "Transient operating points after the supply monitor
       came in").
     - The shared log check fails every bench whose log shows a transient
       operating point; unit test in tests/test_fgbench.py.
   * - X3
     - vdda_loss read 1.41 fine steps at ff_hot because its reference run's FG
       crept 0.19 mV in 50 us of mission state at reltol 3e-6.
     - minor (records)
     - The bench runs at reltol 1e-6 (note "vdda_loss read 1.41 fine steps at
       ff_hot from its reference run").
     - vdda_loss.
   * - X4
     - At power-up VDDL_LOST outlasted the supplies by 25 us at ss_cold, which
       delayed the DAC's start and gave one wrong boot decision at 10 nA.
     - major
     - Both comparator tails doubled, 15 us at ss_cold (note "VDDL_LOST outlasted
       the supplies by 25 us at ss_cold").
     - boot_10n; the supply-monitor deck prints the power-up release.
   * - X5
     - With VDDL at 1.0 V during power-up the VDDL monitor reads it as good until
       VREF has passed 1.0 V: 32 us (tt), 1.8 ms (ss_cold), 1.4 us (ff_hot).
     - minor
     - None. VREF runs on pA at ss_cold. The datasheet asks for VDDL within its
       range, or absent, at power-up, and the shifters start in the mission
       state.
     - Supply-monitor deck (powerup_blind_us), ``make supply-monitor``.
   * - X6
     - The mission current is close to its limit at ff_hot, where the read
       mirror's bias, kept on in mission, and the supply monitor make most of it.
     - minor
     - IB_MIR at L = 8, about 140 nA.
     - Row mission_idle at every corner.
   * - W1
     - A VPP ramp through VDDA in mission mode passes more than 1 uA between the
       pins at every rate the selector's comparator cannot follow.
     - major
     - None yet. The datasheet gives no VPP slew at which the pin current stays
       under 1 uA; every measured rate stands in signoff/pending with its figures.
     - ``make vpp-edges``; pending key vpp_fast_edge.
   * - W2
     - A VDDL dip to 1.25 V, below the VDDL monitor's trip but above the
       sequencer's own reset, left SUPPLY_OK high: the logic could leave a
       pulse on while the shifters were forced to mission.
     - blocker
     - SUPPLY_OK follows both monitors (its first inverter takes LOSTB), and the
       sequencer's supply synchroniser is cleared at once by SUPPLY_OK low, so
       every control falls in the same clock-free path (note "A VDDL dip left
       SUPPLY_OK high").
     - Rows vddl_dip (FG shift at most one fine step) and vddl_dip_fail (FAIL
       raised) at every corner.
   * - W3
     - A SUPPLY_OK pulse shorter than two clocks was missed by the two-flop
       synchroniser, so the run went on after the switches had returned.
     - major
     - The synchroniser is cleared asynchronously by SUPPLY_OK low and every
       pulse control is gated by it without a clock.
     - seq_bench cases with a glitch of a fifth of a clock in the inject phase,
       at the coarse and fine stages.
   * - W4
     - At ss_cold the reference of the supply monitor stalls near 0.92 V after
       a cold power-up and reaches 1.31 V only after about 5 ms, so the VDDL
       trip point is low for that time.
     - major
     - None yet. The datasheet asks for 5 ms after a cold power-up before
       programming.
     - Supply-monitor deck (``make supply-monitor``); pending key
       supply_monitor_cold_start.
   * - W5
     - The DAC start-up buffer's input pair (1/2) gave its offset to the DAC
       current at the first strobe: a sigma of 12.5 to 13.9% at 10 nA over 8
       mismatch samples.
     - major
     - Input pair 16/16: sigma 2.8 to 3.1% at the three corners (range -3.2 to
       +6.2%), nominal start-up unchanged (note "DAC start-up buffer offset").
       Not yet held at 10 nA over mismatch.
     - Rows boot and boot_10n (nominal); pending key boot_over_mismatch.
   * - W6
     - The wait to a correct decision at the 1 nA decade is not in the
       datasheet's procedure.
     - minor
     - The procedure gives it from the recorded run.
     - ``make boot-1n``.
   * - W7
     - The mission-current row must include the supply block, which stays on
       in mission.
     - major
     - mission_idle measures the whole VDDA current beyond IBIAS and IOUT,
       supply block included.
     - Row mission_idle at every corner.
   * - W8
     - Neither monitor has hysteresis, so a supply resting at the trip point
       can make SUPPLY_OK chatter.
     - minor
     - None. Each fall of SUPPLY_OK clears the run to FAIL and returns every
       switch; a rise starts nothing until START.
     - seq_bench supply cases; rows vddl_brownout and vdda_loss.
   * - W9
     - The pull-up that returns the switches with VDDA lost is weak.
     - minor
     - Measured: switch-off 0.29 to 0.52 us after VDDA crosses its trip, inside
       the 1 us of the plan.
     - Row vdda_loss (switch_off printed).
   * - W10
     - On the FAIL path a control could stay high for a clock after SUPPLY_OK
       falls.
     - minor
     - Every control is ANDed with the supply hold, so all fall together.
     - seq_bench drop cases (controls off 1 ns after the drop).
   * - Y1
     - The read mirror's bias, cut to about 140 nA for the mission current,
       left the read FET in triode above about 200 nA: the model's 1 uA decade
       failed at tt and IOUT followed VDDA by twice as much as before.
     - major
     - XPB at L = 8 (note "The read FET left saturation after the mirror bias
       was cut for mission mode").
     - Row model_range; ``make mission-supply``.
   * - Y2
     - With VPP absent and VDDA at 3.0 V the VDDA monitor reads VDDA as lost
       in 2 of 20 mismatch samples at tt and 3 of 20 at ss_cold, and those
       samples draw up to 0.88 uA in the monitor in mission mode.
     - major
     - None yet: the VDDA comparator runs from VHI, which is VDDA itself
       without VPP. Every sample reads correctly with VPP held.
     - ``make supply-monitor`` (20 samples a corner); pending key
       supply_monitor_vdda_mismatch.
   * - Y3
     - The model bench still instantiated the comparator and the DAC without
       their enable pins, so the model, model_range and the model ladder
       failed to run.
     - major (benches)
     - Enable pins tied as in test mode.
     - Rows model_pulse_count and model_range; ``make model-ladder``.
   * - Y4
     - The VPP sweep and ramp decks stepped across the selector's change of
       side with steps of up to 1 us and gave false currents of over 1 mA.
     - minor (records)
     - Steps of at most 20 ns; the ramp deck prints VHI above the supplies.
     - ``make vpp-sweep``, ``make vpp-edges``.
   * - Z1
     - Tester capacitance on IREF slows the DAC's start-up past the
       datasheet's waits; first decisions go wrong.
     - major (documents)
     - The datasheet asks for a low-capacitance IREF source; its waits hold
       only for one.
     - None kept: benches drive IREF without capacitance.

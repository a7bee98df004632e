Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the
requirements and the plan. They worked concrete cases through it by hand and reported the faults
they could show. A second reading of the plan and the specification added two cases (S1, S2).
The table keeps each finding with its failing case, its severity, the fix taken into the design,
and the test or run that covers it. The last column says plainly whether that test or run exists
in this repository yet.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 10 22 16 8

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - The top de-emphasis setting cannot reach 6 dB
     - With 24 whole slices the top setting is 6 post slices, 6.02 dB ideal, and triode switches
       compress it to 5.8 to 5.95 dB. Seven post slices is a 1.58 dB step.
     - blocks deemph_range
     - One slice a side is built as two half-slices with their own select. The FFE setting h
       counts half-slices (0 to 15, 0 to 8.52 dB, steps under 0.92 dB), so 6 dB is met at h = 13.
     - ``deemph`` bench at tt, ss and ff printing every setting; ``slice_rv`` sweep of one slice
       from 0.3 to 0.9 V, printed at the three corners
     - yes; ``deemph`` gives 8.49 dB at h = 15 and steps up to 0.91 dB at ss
   * - R2
     - Time-outs in open-ended states park a working lane
     - A 16-bit time-out in mission or PRBS parks both pads after 210 us, and every later bit is
       an error. A long idle raises a false time-out.
     - blocks mission
     - Only states that wait for an event (bias, each calibration, FFE load, the ck_en handshake,
       wake) have time-outs.
     - ``logic`` cases hold_mission, hold_prbs and hold_idle (626 cycles, twice the longest
       count); N3 below replaced the fix
     - yes
   * - R3
     - The sign-only search truncates, so quantisation is a full step
     - Five decisions end at G(c) <= G_target < G(c+1), an error of up to 3 % in one direction.
     - loses margin on zpu, zpd
     - A half-LSB leg makes the trimmed slice land within half a step (see S1 for how it is
       switched).
     - ``imped`` prints the codes and the residual in LSB; ``logic`` case round_sweep moves both
       model replicas across one step in 0.1-step increments from both sides
     - yes
   * - R4
     - The impedance budget missed terms
     - The kit draws MOS dW and dL once per instance, so replica and driver differ by 1.9 % 3σ.
       cap_cmim is 10 % high at ss. The PU level shift and the rppd mismatch bias had no line.
     - loses margin
     - Budget recomputed with every term (6.7 % PD, 7.0 % PU against 8 %). cap_cmim sized for at
       least 0.5 V of swing at ss and at most 0.62 V at ff.
     - ``imped`` with 10 samples at tt, ss and ff; ``cal_integ`` swing with own rows at ss and ff
     - yes
   * - R5
     - Bank reach against the spread and the 45 % flag
     - Read against the slow corner, the ss slice needs 1.26 times nominal and the bank reaches
       1.21, so a good part fails calibration.
     - blocks cal_fail_flagged or flags good parts
     - Code 16 is the nominal slice at tt and 25 °C. The bank's ends come from replica sweeps at
       ss and ff with 5 % to spare. The step stays under 2 % (3 % at code 0).
     - ``replica_sweep`` at tt, ss and ff, with own rows replica_reach (crossing code between 3
       and 28) and replica_step; ``logic`` cases flag_pu_high, flag_pu_low, flag_pd_high and
       flag_pd_low for the 45 % flag (N1 below changed the no-flag cases)
     - yes
   * - R6
     - A zero multiplier at the lowest FFE setting
     - At h = 0 a multiplier of zero floats its nodes or stops ngspice.
     - blocks deemph_zero
     - The netlister leaves out an instance whose multiplier would be zero.
     - ``tests/test_driver_netlist.py`` at h = 0, 8 and 15
     - yes
   * - PU
     - The pull-up replica would be trimmed at the wrong Vds
     - Held with its pad node at 0.6 V, the PU replica sees vdd − 0.6 V, so zpu follows the
       supply (45 Ω at 1.14 V, 55 Ω at 1.26 V).
     - fails zpu at ss and ff
     - The PU replica's pad node is held at vdd − vref, made from vref by a matched rppd level
       shift, so it is trimmed at 0.6 V across it.
     - ``imped`` at ss and ff
     - yes
   * - S1
     - The half-LSB leg, switched on during the search, biases the result low
     - With the leg on in the replica during the search, code c reads as c + 0.5, so a replica
       needing 20.3 LSB ends at 19. With the leg off afterwards the driver is 0.5 to 1.5 LSB
       low, and the sums exceed 8 %. The slice's own half leg had no defined state.
     - loses margin on zpu, zpd
     - The half-LSB leg is always on in every slice and has no control pin. The replica's half
       leg is off during the search, so the search truncates and the slice lands within half a
       step of the target.
     - ``imped`` prints residual_pu_lsb and residual_pd_lsb; own rows cal_round_pu and
       cal_round_pd hold them within half an LSB at tt; ``logic`` case round_sweep
     - yes
   * - S2
     - The impedance rows could pass without the calibration circuit that sets the code
     - A DC sweep of the replica finds a code without the op-amp, level shift, mirrors,
       integrator and comparator. A 30 mV comparator offset at ss would ship 54.8 Ω while such
       a bench prints 51.8 Ω.
     - hides zpu, zpd failures
     - ``imped`` finds each code through the transistor op-amp, level shift, mirrors, integrator
       and StrongARM connected to the replica, with the search's decisions and verify, in the
       same mismatch sample as the driver it then measures.
     - ``imped`` at tt, ss and ff with 10 samples, now one continuous transient with
       tx_digital's own search co-simulated (L1)
     - yes

The op-amp's and the StrongARM's input common-mode range at 1.14 V and 125 °C and at 1.26 V and
−40 °C were left to the block benches (``cal_opamp``, ``cal_cmp``) and the ``imped`` runs at ss
and ff.

Second round
------------

After the first lane carried PRBS7, its netlists, benches and far-end waveforms were read again,
with the plan for the logic, the model, the corners, the layout and the flow. The eye was
recomputed from the raw waveform by a separate script, and the channel's SDD21 by an AC run.
The findings and what was done about each are below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 10 22 16 8

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - L1
     - The trim bench never saw what one decision leaves to the next
     - Each decision of ``imped`` started a new transient from an operating point with its trial
       code already applied, so the op-amp's settling after a code step, the integrator reset and
       any charge carried over were never simulated.
     - hides a failure of zpu, zpd
     - ``imped`` is one continuous transient per sample, from reset to both verified codes, with
       tx_digital co-simulated by d_cosim on Icarus setting the replica codes from the StrongARM
       outputs. It prints cal_time_us. Its first CI run raised two verify failures, which showed
       that the integrator reset kept part of the last decision; the reset level now settles
       within the reset (``doc/notes/cal-reset-memory.md``).
     - ``imped`` at tt, ss and ff, 10 samples each
     - yes
   * - L2
     - mux4 skew under mismatch was never judged
     - Three mismatch samples at ss gave 9 to 13 ps of y/yb skew, while the 10 ps row ran without
       mismatch.
     - loses eye width
     - The mux4 skew and duty rows run five mismatch samples at every corner. Larger merge and
       output stages with one-finger PMOS instances cut the spread of edge offsets from 3.75 to
       2.2 ps. On the drawn and extracted cell the skew holds in every sample (8.2 ps at ss at
       worst), and three ss samples give up to 13.6 ps of duty error, so that row stands in
       ``signoff/pending`` (``doc/notes/mux4-mismatch.md``, ``doc/notes/mux4-layout.md``).
     - ``mux4`` with samples
     - yes, unmet
   * - L3
     - The lane's CPU time threatened the 30 minute aim
     - The tt lane took 998 CPU s for 215 bits on a slow machine, and a continuous trim at a
       0.1 ns step would have added about 39 minutes to CI on 8 cores.
     - blocks the CI aim
     - ck312 of the trim is made in the digital domain and the driver is measured at DC, which
       cut an imped run from about 250 to about 60 CPU s; step studies set the trim's largest
       step (``doc/notes/imped-step.md``) and those of the clock and comparator benches; both
       searches share frames, and the lane's solver time was studied (``doc/notes/lane-cpu.md``).
       ``doc/notes/bench-cpu.md`` keeps the CPU seconds of each bench.
     - CI wall time printed by ``.ci/run`` (1418 s on 8 cores, 20 December 2026, before the
       wake and de-emphasis benches; 3051 s with them, on a slower run of the machine); the table
       in ``doc/notes/bench-cpu.md``
     - yes
   * - N1
     - The no-flag cases of R5 lay outside the bank
     - As built, the tt replica crosses 1200 Ω at code 16.45 and the bank reaches 0.75 to 1.23
       of nominal resistance, so a replica 30 % off saturates the code and is flagged.
     - blocks logic_failures
     - The no-flag cases lie inside the reach measured from the replica tables, cases just past
       each end must flag, and 45 % above and below must flag.
     - ``logic`` cases reach_inside, reach_outside and flag_pu_high, flag_pu_low, flag_pd_high,
       flag_pd_low
     - yes
   * - N2
     - A calibration fault aimed at a model row would not be caught
     - With the replica copy drawn 1:4 the balance moves to 1500 Ω and the search ends near code
       3 with its verify passing. reset_to_cal_us does not move, and the model and the lane move
       together, so reset_cal and model_eye both pass while the driver ships 62.5 Ω.
     - hides a failure
     - reset_to_cal_us is printed only for calibrated codes. The model bench also prints the
       driver's impedance at the model's codes from the slice tables, as own rows zpu_model and
       zpd_model (46 to 54 Ω) at every corner.
     - ``model`` at tt, ss and ff; the fault ``replica_copy_1to4`` (zpd_model 62.8 Ω at tt)
     - yes
   * - N3
     - The timed states had no event to wait for, and R2 had dropped time-outs that are required
     - The sequencer had no comparator-valid, clock-running or word-clock input, so a case with
       its event held back had nothing to hold back. R2 had also removed the time-outs of PRBS,
       mission and idle.
     - blocks logic_failures
     - Every state has a time-out whose action leaves a working lane running. Each decision
       waits for cal_cmp's new valid output, idle entry and wake wait for the new ckmon cell,
       mission watches the word clock returned by the core and parks only while it is stopped,
       PRBS ends after its run length, and a long idle sets codes_stale and nothing else.
     - ``logic`` cases timeout_valid_pu, timeout_valid_pd, timeout_idle_entry, timeout_wake,
       timeout_wclk, timeout_prbs and long_idle, with hold_mission, hold_prbs and hold_idle
     - yes
   * - N4
     - The logic bench cannot see the corners
     - It runs once with the tt parameters, so an ss replica crossing past code 31 would pass it.
     - hides a failure
     - Start-to-mission with the codes checked against the replica tables runs in the model
       bench at every corner, as the own row start_mission.
     - ``model`` at tt, ss and ff
     - yes

Third round
-----------

Once the flow, the IBIS-AMI model and the link budget were built, one reviewer with no part in
them read the specification, the plan, ``flow/``, ``ibis/``, ``model/budget.py`` and
``model/bathtub.py`` with their notes. The routed design's timing was rerun from its database
in separate OpenROAD sessions (the same slacks to the printed digit), the AMI library was
driven through ctypes, and the budget's eye was recomputed by hand. No circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 10 22 16 8

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - F1
     - A derate on library cells would override the bench's 5 % unseen
     - With ``set_timing_derate -late -cell_delay 1.0 [get_lib_cells */*]`` and its early twin
       added to a copy of the SDC, setup at the slow library moved from −0.635 to −0.482 ns,
       while ``write_sdc`` kept only the global lines and ``derate_pct`` still read 5.
     - hides a failure
     - The flow bench refuses an SDC that sets a derate, and the reader fails on any derate
       line that it can't parse.
     - ``tests/test_flow.py``: derate on cells, SDC with its own derate
     - yes
   * - F2
     - An unconstrained port drops out of the slack unseen
     - With ``lb8[*]`` taken out of the input delays, hold at the slow library moved from 0.178 to
       0.264 ns with no error. ``check_setup`` listed the eight inputs.
     - hides a failure
     - The timing session runs ``check_setup -verbose``, and the bench fails on any finding
       apart from the forwarded clocks wclk and cal_clk.
     - ``flow`` bench; ``tests/test_flow.py`` constraint checks
     - yes
   * - F3
     - The .ami's AMI_Version did not match the .ibs
     - AMI_Version "7.0" beside ``[IBIS Ver] 5.0``. AMI_Version is required from IBIS 5.1 on and
       must not appear in a 5.0 file, so a strict channel tool may refuse the model.
     - interoperability
     - The writer now writes ``[IBIS Ver] 7.0``.
     - ``tests/test_ibis.py``: the two versions compared
     - yes
   * - F4
     - AMI_Init refuses a bit time that is not a whole number of sample intervals
     - 400 ps with a 3 ps sample interval returns an error. IBIS-AMI does not require it.
     - interoperability
     - The restriction is stated in the .ami's description and in the datasheet. A fractional
       post-tap delay was not built.
     - ``tests/test_ami.py``: the refusal
     - yes

Fourth round
------------

With every row of the specification met, the lane, block and trim netlists, the benches, the
logic, the model and the IBIS-AMI files were read again, and a clean clone ran CI with an empty
HOME. The logic findings were confirmed by small Icarus benches of the sequencer alone, the rest
by hand. The same reviewer then read the plan for the work that follows the specification (the
pre-cursor tap, the jitter figures and the reference receiver, and the CI budget) and recomputed
its CPU budget from the measured runs.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 10 22 16 8

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - D1
     - The op-amp's phase margin and settling rows judged a stand-in loop
     - ``cal_opamp_loop`` and ``cal_opamp_settle`` built their own loop with one rppd, an
       uncascoded 80u/0.3u pass device, no gate switch and 1.05 to 1.25 pF of gate. tx_cal has a
       120u/1u pass device with its cascode, a 1:5 copy, a transmission gate of about 106 Ω at ff
       and 1.8 pF of gate, whose poles near 830 MHz and 1.3 GHz cost about 8° and 5° at the ff
       crossover, where the stand-in had 0.5° to spare. The level-shift loop had no row.
     - hides opamp_pm_pd, opamp_pm_pu, opamp_settle
     - The ``cal_loop`` bench holds tx_cal as drawn, at the codes that a DC search over the replica
       finds at each corner. Each loop is opened by Middlebrook's double injection at its op-amp
       input, and a code step of at least 2 % (a 2 % step of vref for the level shift) gives the
       settling. The stand-in decks are gone; ``cal_opamp_unity`` keeps the offset. On tx_cal as
       it was the margins at ff were 49.8°, 55.3° and 51.5°; wider gate switches, 4.8 pF on the
       pass cascode gates, 4.2 pF of Miller capacitance and a constant-gm op-amp bias bring them to
       61.2°, 62.5° and 61.0° (``doc/notes/cal-loop-margin.md``). The settling misses at ss, 26.4 ns
       in the replica loops and 24.1 ns in the level shift, and both rows stand in
       ``signoff/pending`` with four and three attempts.
     - ``cal_loop`` at tt, ss and ff with own rows opamp_gain, opamp_pm_pd, opamp_pm_pu,
       opamp_pm_vs, opamp_settle and opamp_settle_vs; ``tests/test_cal_loop.py`` for the probed
       netlist and the measurements; ``make crossed`` at the six crossings
     - yes, settling unmet
   * - D2
     - ``retime.sp`` judged a window by a stale measure
     - topen, ts, te, tlate, dword and dprev kept their last value when a measure failed, so a
       missing ckq rise judged window k at the centre of window k − 1, and about half the time
       the bit still matched.
     - hides retime_setup, retime_hold, retime_bits
     - Every measure starts from a value it cannot return and is checked, and each window's three
       ckq rises must fall within half a UI of their slots, since a missing rise otherwise picks
       up the next period's edge. A miss counts as a bit error and in retime_missed_measures.
       The real runs print the same figures as before.
     - ``retime`` at tt, ss and ff; a copy of the deck with one pulse of the bench clock vck1
       taken out, run once outside CI, reported 6 bit errors and 3 missed measures where the old
       deck took a change time from the wrong period (``doc/notes/retime-missing-edge.md``)
     - yes
   * - D3
     - The predrv and mux4 benches held the slices' pad at vdd/2 with an ideal source
     - The slices' data gates then saw no pad swing, which leaves out about 4 % of their gate
       charge, the Miller share of the 22u PMOS over a pad that moves from 0.3 to 0.9 V.
     - moves predrv_edge and the energy split
     - Both benches load the pads as the lane does: the pad cell on each pad and 50 Ω from each
       to a common-mode node on 1 pF, with the partner side driven in opposition. predrv_edge
       moved by up to 0.8 ps (54.0 ps at ss) and the pre-driver power by about 2.3 %; the mux4
       figures moved by at most 0.01 ps.
     - ``predrv`` and ``mux4`` at tt, ss and ff, ``signoff/mux4.toml`` (``doc/notes/predrv-pad-load.md``, ``doc/notes/mux4-pad-load.md``)
     - yes
   * - G1
     - A PRBS run could lose its time-out
     - The run's end followed the live CTRL.prbs_len and needed an exact match. Lowering the
       length from 1024 to 512 cycles at cycle 600 left the count past its end, and the run had
       not ended 20,600 cycles later.
     - breaks a time-out
     - The run's last count is latched on the edge that enters PRBS, and the run ends on
       count ≥ that count, compared a cycle ahead. A CTRL write during a run sets the next run.
     - ``logic`` cases prbs_length_shorter and prbs_length_longer
     - yes
   * - G2
     - A pending start dropped park for one cycle
     - A start written during calibration was taken only in mission, so FFE load went to mission,
       released park for one ck312 cycle (8 UI of data at the old codes) and then parked for the
       new calibration.
     - a glitch at the far end on every restart
     - A start is taken in every state but reset, bias and calibration. FFE load takes it at
       the end of its count, once the codes are loaded, and goes straight to bias with park held.
     - ``logic`` cases start_during_cal (park high every cycle until mission) and restart_after_wake
     - yes
   * - G3
     - Idle entry parked and dropped ck_en on the same edge
     - Both were decoded from the next state, so which landed first was left to the routing skew
       between the park net and the clock buffers' gates. The bench flagged ck_en only when it
       fell with park low.
     - a clipped last UI, untested
     - Park rises on the edge that enters idle entry and ck_en falls at least a ck312 cycle
       later (a cycle and a half, from its falling-edge flop).
     - ``logic`` case idle_park_lead, and the same check at every idle entry of the other cases
     - yes
   * - G4
     - The model bench stopped gating at mission
     - Model violations after mission, a PRBS run that never ended and the PRBS checker's errors
       were printed and gated nothing. Fifty checker errors in the PRBS7 run still passed, and the
       lane then compared its eye with that model.
     - hides model and logic failures
     - ``model_tb`` counts the checks after mission apart: each PRBS run starts, lasts its
       written length and locks, and no model assertion is raised. ``benches/model.py`` adds a
       failure for each pattern whose checker count differs from its eye's bit errors and prints
       after_mission_failures, an own row with a limit of 0. The lane, wake, de-emphasis and IBIS
       benches stop on either failure count before they use the model's codes.
     - ``model`` at tt, ss and ff, row after_mission; ``tests/test_model.py`` applies the
       deliberate test bug ``tests/faults/prbs_check_counts_fill.patch`` (the checker counts its
       fill bytes) to a copy and expects the bench to fail
     - yes
   * - C1
     - CI could not grow and could not fit a smaller machine
     - The spec check's runs added up to about 14,500 CPU s and CI took 44 minutes on 8 cores,
       against 30. The longest run (the lane at ss) took about 1,200 s, and the pre-cursor lane
       and the jitter bench add about 1,000 s more.
     - blocks the later work
     - A CPU budget for each bench, 9,000 s in all with the later work, no run over 1,000 s, and
       ``.ci/run`` printing the CPU sum beside its wall time.
     - ``.ci/run``'s printed sum and wall time; the table in ``doc/notes/bench-cpu.md``
     - yes; the spec check's runs took 5,320 s in the CI run of 7104580, which took 17 minutes
   * - P1
     - The first CPU budget could not be met with the cuts already made
     - Measured after the earlier cuts, retime, ckbuf, ckdiv, ckmon and predrv took about
       2,800 s against 700, cal_cmp 1,040 to 1,170 against 450, mux4 870 against 650 and the
       lane 2,500 against 2,000. The budget left out the faults and ``signoff/mux4.toml``.
     - the budget fails on its first run
     - Budgets restated from the measured runs (8,600 s for today's rows, 10,400 s with the later
       work, 800 s more for the faults and the mux4 configuration), with the cuts named: the
       retimer's nibble check read away from a window edge, and the lane's warm-up and compared
       bits cut to what its latency and 127 bits need. Each bench is measured twice.
     - ``.ci/run``'s printed sum; ``doc/notes/bench-cpu.md``
     - yes; each cut and its two measurements are in ``doc/notes/bench-cpu.md``
   * - P2
     - The 900 s cap on one run was already broken
     - The ff lane took 946 and 1,059 s in two runs, and a three-tap lane has about 13 % more
       devices.
     - raises the floor of the wall time
     - Cap of 1,000 s a run; the three-tap lane is budgeted at 1,000 s.
     - ``doc/notes/bench-cpu.md``
     - yes; the longest run took 507 s (the lane at ff) in the CI run of 7104580
   * - P3
     - The jitter bench could not fit 250 s
     - A bench of the wake bench's size costs 1.5 to 5.5 CPU s a bit, so one PRBS7 period with
       its warm-up takes 210 to 790 s, and a supply-sensitivity run for each supply adds 650 bits.
     - over budget fourfold
     - DJ and DCD from one period in CI (800 s); the supply sensitivity is a make target whose
       results are recorded.
     - jitter bench at tt
     - not yet; built with the jitter figures after the pre-cursor tap
   * - P4
     - The DCD and DJ definitions read the pattern and the FFE as jitter
     - PRBS7's runs of ones average 2.0 UI and its runs of zeros 1.97 UI, so half the difference
       of the means gives 6.25 ps on ideal edges. At h = 8 an edge from a steady level crosses
       about a tenth of an edge earlier than one from a full level (6.5 to 8.3 ps).
     - ships artefacts as Tx_DCD and Tx_Dj, counted twice in the bathtub
     - DCD from the mean offset of the falling against the rising crossings on the UI grid, DJ
       at h = 0, with known answers: an ideal PRBS7 gives 0 and a 5 ps duty shift gives 5 ps.
     - jitter bench and the tests of its measurement
     - not yet; built with the jitter figures after the pre-cursor tap
   * - P5
     - A DC ``.noise`` run cannot see the clock path's random jitter
     - At the operating point every stage from ckbuf to the pre-driver sits at a rail with no
       small-signal gain, so only the pad's kT/C noise (about 0.2 mV) reaches the output, which
       gives 0.013 to 0.017 ps, a hundred times below the model's assumed 2 ps.
     - an optimistic bathtub and Tx_Rj
     - ``.noise`` of each stage at its switching point over its own slope, root-sum-square; or a
       transient with trrandom sources sized from ``.noise``. A known answer on one inverter.
     - jitter bench and the tests of its measurement
     - not yet; built with the jitter figures after the pre-cursor tap
   * - W1
     - Wake sat on two sampling points
     - routed logic delay at ss: 21.25 ns
     - misses the wake row
     - ck_en from a falling-edge flop: 18.45 ns, margins 0.76 and 1.26 ns
     - ``wake`` at ss
     - yes
   * - V1
     - The verify flagged right codes
     - ff, 1.26 V, 125 °C, sample 4: code 13 (49.1 Ω) with cal_fail_pd
     - wrong STATUS
     - flag only saturated codes, 0 and 31
     - ``verify_reversed``; crossed ``imped`` at ff_hot
     - yes

Two labels of the plan for the pre-cursor tap were also wrong and are mended there: h_pre = 2
with h_post = 8 gives 3.93 dB of de-emphasis and 1.16 dB of pre-shoot with both taps on, and the
driver draws 5 to 6 mA on a transition bit and 9 mA on a repeated bit at h = 8.
The deemph bench prints that setting on the schematic driver: 3.92 dB of de-emphasis and 1.16 dB
of pre-shoot at tt, ss and ff within 0.01 dB (CI run of commit c1ec728).

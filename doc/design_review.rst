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

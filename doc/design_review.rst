Design review
=============

The review of the plan covers the plan of the compute-in-memory column, which
is the 16-cell weight column with its virtual-ground read-out and the gunlay
layout library. It worked concrete cases through the plan at the worst corner,
by reading and hand calculation, and kept only faults that it could show with
a failing case.

The block's schematic, the op-amp's layout and its three benches (openloop,
loop and noise), the transfer bench, the two compensation faults and the sizing
study of the read-out exist. The layouts of the other cells, the block's other
benches and the layout fault do not exist yet. Where the last column of a table names a bench or
a fault of the Verification section of the plan, the column says whether it
is written. The figures of the sizing study are in doc/sizing.rst, which
``make sizing`` writes.

Review of the plan
------------------

Findings 1 to 9 come from the review of the plan, and findings 10 to 13 from
the review of the fixes that it led to. The fixes are part of the plan now.

.. list-table::
   :header-rows: 1
   :widths: 7 37 8 29 19

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt, 27 C, code 1, the last wordline driver's pfet has its source on
       VRWL (0.70 V) against a threshold of 1.01 V. It conducts about 0.1 nA
       and needs tens of microseconds to raise the 15 fF wordline, so every
       code reads 0.
     - serious
     - RWL swings rail to rail on an access device. A third device, with its
       gate on the static, decoupled VCELL line from the replica, sets the
       cell current.
     - The transfer bench at every corner on the block's schematic, where
       the cell step is 22.4 to 29.6 mV (item cell_step/schematic of
       ``signoff run signoff/cim_column.toml``). The pattern bench is not
       written yet.
   * - 2
     - At tt with code 16 every 200 ns, sixteen rows draw 6 to 26 fC each
       from the replica node, which sources only 1 uA. The node sags and
       collapses at each rising edge, so the endpoint INL is several steps.
     - serious
     - The static VCELL gate of finding 1 draws no wordline charge. The
       current-source device sits at VSS and couples into VCELL only through
       its drain overlap, budgeted at 0.5 mV at code 16.
     - The transfer bench's vcell_step_mv at code 16 (6.3 to 9.1 mV over the
       corners) and its back-to-back code sweeps on the block's schematic.
   * - 3
     - At fs, -40 C, 1.62 V the reset switch has 0.72 V of gate drive against
       a threshold of 0.96 V, so Cf cannot reset in 40 ns. After code 16 it
       keeps most of its charge, and each conversion adds to the last until
       OUTP clips.
     - serious
     - A gate booster puts VBL + VDD on the virtual-ground and reset switch
       gates while they are on, so Vgs equals VDD at every corner. R_on must
       stay under 3.5 kOhm at fs, -40 C. The PMOS pair with a virtual ground
       at 0.3 V of *Efficient Track-and-Hold Techniques for High Speed
       Time-interleaved ADCs* (section 3.4.1, T/H Buffer) is not open at
       1.62 V.
     - The transfer bench, which runs the codes back to back in one transient
       (16 before 0) at every corner on the block's schematic with its
       boosted switches, and the switch resistance in the sizing study
       (doc/sizing.rst).
   * - 4
     - At every corner, with every node at 0 V, RST high and the supply
       ramped up, the input pair is off and stage 2 holds OUTP and OUTN near
       0 V, which keeps X+ and X- at 0 V. A CMFB that can only remove current
       cannot leave this state, so the outputs never reach the reset level.
     - serious
     - A start-up detector pulls the stage-1 outputs down while the
       summing-node common mode is far below VBL, and the CMFB acts on the
       stage-1 loads in the direction that restores the pair. Finding 13
       changed the detector from pulling the summing nodes up.
     - Startup bench from every node at 0 V with ramps of 1 us and 100 us at
       every corner, not written yet.
   * - 5
     - With Cc cut to 0.75 pF, at code 16 and any corner, the phase margin
       falls to about 35 degrees but the ramp lag falls to about 13 mV and the
       overshoot stays near 7 mV. The output is within half a step at the
       sample edge, so the settling fault goes uncaught and the sign-off run
       fails.
     - serious
     - None in the design, which is not made weaker to catch a fault. The
       fault is written as the specification asks, and the sizing study
       predicts settle_ns with Cc/4 at all five corners, including the
       common-mode loop. If the fault stays uncaught, it is listed as pending
       with this calculation.
     - The sizing study predicts and simulates the loop and the settling
       with a quarter of Cc at all five corners (doc/sizing.rst, Compensation
       cut to a quarter). The common-mode loop falls to about 0 degrees and
       rings, but the held difference still settles. settle_ns also judges
       OUTP and OUTN (finding 25), but with the compensation at 9 units the
       common-mode ringing dies out within the hold phase, and the
       comp_cap_quarter_settling fault reads 4.9 to 31.7 ns against 50. It
       is not caught and stands in signoff/pending with these figures.
   * - 6
     - On 2 cores, about 100 model loads cost 17 CPU-minutes, and 800 to
       2,000 conversions on a 300-device extracted netlist at 5 CPU-seconds
       each bring CI to 66 to 116 minutes against the specification's limit
       of 60.
     - serious
     - The CPU time of one conversion is measured on the first extracted
       block and the budget is set from it. The code sweep runs as one
       transient per run, the pattern test reads 64 cells per corner, the
       trnoise length is fixed, and CI must stay under 55 minutes.
     - ``.ci/run`` prints the CI wall time on every landing, and
       ``python -m cim.crosscheck --cpu`` measures one transfer run of the
       schematic (README, Accuracy and CPU time). The extracted block is not
       built yet.
   * - 7
     - At sf, -40 C, 1.62 V a PMOS stage 2 puts the stage-1 output at 0.29 V
       and leaves the input pair 0.11 V of drain-source voltage, about its
       saturation voltage. At ss, 125 C the plain two-stage gain is about
       60 dB, with no margin.
     - minor
     - Stage 2 is NMOS common-source, which puts the stage-1 output near
       0.75 V, and the stage-1 loads are cascoded.
     - The openloop bench at every corner on the op-amp schematic, run by
       ``signoff run signoff/cim_column.toml`` (item open_loop_gain/schematic),
       and the stage-1 output level at sf and ss in the sizing study's
       conversion transient (doc/sizing.rst, Simulated figures at each
       corner). The same bench runs on the extracted op-amp (item
       open_loop_gain, and doc/opamp_layout.rst).
   * - 8
     - In an ABBA row on one diffusion strip the end dummy's inner terminal is
       the tail or a drain, not a supply. A rule that ties a dummy's gate,
       source and drain to one supply fails the clean pair or forces the
       dummies onto separate diffusion, which matches worse.
     - minor
     - A dummy's gate is on the off rail and its two diffusion terminals are
       on one net, which may be the neighbouring device's terminal. LVS drops
       such a device as a shorted dummy.
     - The dummies check of ``python -m gunlay.checks``. It passes on every
       generated pair and mirror in ``test_library_cells_pass_every_check``
       of tests/test_checks.py, fails on the case with one end dummy missing
       in ``test_case_past_the_rule_fails_its_check_only``, and catches the
       dropped_dummy fault of signoff/gunlay.toml.
   * - 9
     - A 1.7/0.15 virtual-ground switch puts about 0.8 fC onto the 28 fF of
       RBL at the sample edge, a step of about -28 mV against the
       specification's stretch limit of 2 mV. Printed with its sign, the step
       would meet a maximum by being negative.
     - minor
     - A half-size dummy switch on the bitline side, clocked in antiphase,
       takes up the channel charge, and the bench prints the magnitude. The
       row stays a stretch row with its limit.
     - Kickback bench, not written yet.
   * - 10
     - At fs, -40 C, 1.62 V in reset, an nfet nulling device in series with
       Cc sits at about 0.78 V and has -0.08 V of overdrive, against +0.5 V at
       ff, -40 C. Sized for fs it leaves a right-half-plane zero near 37 MHz
       and about 22 degrees of phase margin elsewhere, and sized for tt it is
       about 70 kOhm at fs and the loop oscillates.
     - serious
     - Cc runs to the source of the stage-1 PMOS cascode (indirect
       compensation), so there is neither a right-half-plane zero nor a
       nulling device.
     - The loop bench in reset, integrate and hold at every corner on the
       op-amp schematic, run by ``signoff run signoff/cim_column.toml`` (item
       phase_margin/schematic), and ``test_phase_margin_in_reset`` of
       tests/test_sizing.py. The same bench runs on the extracted op-amp
       (item phase_margin, and doc/opamp_layout.rst).
   * - 11
     - At tt with every weight 1 and code 16, the current-source devices give
       about 11 fC of channel charge to VCELL. On 0.55 pF of gate load VCELL
       jumps 20 mV and recovers over about the 50 ns window, a bow of about
       0.6 step (0.9 with mismatch).
     - serious
     - At least 3.5 pF of MOS capacitance on VCELL, which holds the bow near
       0.15 step and takes about 1,000 um2.
     - The transfer bench's inl_steps and vcell_step_mv at every corner on
       the block's schematic (0.094 to 0.111 step, and 6.3 to 9.1 mV).
   * - 12
     - At fs, -40 C, 1.62 V a replica with the two switches above its
       current-source device has their sources near VCELL (about 0.77 V),
       60 mV below threshold. I_cell falls to 0.2 to 0.4 uA, a third of the
       gain, and the INL, normalised to the measured step, still passes.
     - serious
     - The replica is the current-source device alone. The cell_step row
       (18 to 32 mV at every corner) holds the gain, and the transfer bench
       prints the measured step.
     - Item cell_step/schematic of the transfer bench at every corner (23.5 mV
       at fs). The pattern bench is not written yet.
   * - 13
     - At ff, -40 C, 1.98 V, at start-up with every node at 0 V and RST high,
       a booster referenced to VBL drives the switch gates to VBL + VDD while
       their sources and drains sit near 0 V, for up to 10 us. Sign-off does
       not judge device voltages.
     - minor
     - The boosters hold their gates at plain VDD until the start-up detector
       sees the summing-node common mode near VBL. The hold does not work at
       power-up, because READY rises before the op-amp's bias is up. The
       startup bench prints the largest gate-source and gate-drain voltage of
       every switch, and the project's own check holds it to the corner's VDD.
     - The boosters' hold in spice/templates/booster.spice, driven by the
       op-amp's READY output. The switch study runs a booster with READY low
       and its switches at 0 V and holds its devices to the corner's VDD
       (doc/sizing.rst, Switches and boosters). The startup bench and its
       voltage check are not written yet.

Third round
-----------

Findings 14 to 16 came from a later reading of the plan and the
specification, without simulation. The arithmetic of each was redone here and
holds. Their fixes are part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 7 37 8 29 19

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - At ff the booster puts VBL + VDD = 0.9 + 1.98 = 2.88 V on the gates of
       the antiphase dummy switches on the bitline side while SMP is low. At
       power-up with RST = 1 and SMP = 0, or after a long hold in which the
       bitline leaks down, the bitline is far below VBL, and their gate oxide
       holds about 2.8 V against the corner's VDD.
     - serious
     - The dummy gates are boosted only for a pulse of about 20 ns after each
       sample edge and sit at 0 V otherwise. Plain VDD alone would leave them
       without a channel at fs, -40 C, 1.62 V, for the reason of finding 3.
     - The dummies' pulse is made from SMP inside the block
       (spice/templates/sample_pulse.spice). The startup bench with its
       gate-voltage check, with SMP low and after a long hold, is not written
       yet. The switch study (cim/switches.py) holds the booster devices to
       the corner's VDD in their steady states only.
   * - 15
     - At tt, after code 16, OUTP must fall 0.4 V within a 40 ns Reset. With
       Cc = 3 pF, 30 uA of stage-1 current needs 40 ns of slewing alone, and
       linear settling adds about 15 ns. A summing node left 80 mV off puts
       about one step into the next result.
     - serious
     - Reset is 65 ns, and the sizing study budgets slewing and settling to
       0.05 step within 60 ns at every corner.
     - The sizing study's conversion transient, code 16 then code 0, at every
       corner (doc/sizing.rst), and ``test_reset_time`` and
       ``test_reset_fall_rate`` of tests/test_sizing.py, which compare the
       hand analysis with that transient at tt. The transfer bench runs code
       16 before code 0 at every corner on the block's schematic.
   * - 16
     - At tt with a 1/2 current source at 4.9 % sigma, the weakest 8 of 16
       cells fall short together by about 0.31 step in an average sample and
       0.42 in the worst of 20, about 0.57 with the bow, while a fixed row
       order reports at most about 0.45.
     - serious
     - The INL is taken for the worst set of cells at each count, bow
       included, and the current-source device and the VCELL capacitance are
       sized together for that figure.
     - ``worst_set_inl`` of cim/inl.py with its cases in tests/test_inl.py,
       and the VCELL study's 20 mismatch samples at tt (doc/sizing.rst, Read
       stack and VCELL). The transfer bench reports inl_steps through
       ``worst_set_inl`` at every corner and in 20 mismatch samples at tt on
       the block's schematic, 0.296 step in the worst sample.

Review of the third-round fixes
-------------------------------

One more review of the requirements and the changed plan showed no serious
fault and the seven minor ones below, each fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 7 37 8 29 19

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - At ff, -40 C, code 16, X+ sits 42 mV below VBL and the switch drops
       8 mV, so a gate boosted to exactly VBL + VDD puts about 2.015 V
       across the switch against 1.98 V.
     - minor
     - Boost to about 0.1 V below VBL + VDD, which leaves 0.56 V of overdrive
       at fs, -40 C.
     - The switch study (cim/switches.py and tests/test_switches.py), which
       reports the boosted level and R_on at every corner
       (doc/sizing.rst, Switches and boosters). The startup and kickback
       benches are not written yet.
   * - 18
     - At tt with a 1 ns gate edge, 1 to 5 % of the switch's channel charge
       reaches the 28 fF bitline, while a boosted half-size dummy takes about
       1.2 fC from it, a step of about +35 mV.
     - minor
     - Size the dummy from a simulation of the charge split and the overlap
       feedthrough.
     - ``size_dummy`` of cim/switches.py and the kickback runs of the switch
       study. The kickback bench is not written yet.
   * - 19
     - At ff, -40 C, a dummy gate at plain VDD while SMP is high is already
       on before the sample edge.
     - minor
     - The dummy gate is 0 V while SMP is high, pulsed after the edge, and
       0 V for the rest of Hold.
     - Kickback bench at every corner, not written yet.
   * - 20
     - At fs, -40 C, with a 1 us supply ramp, 22 pF on VCELL charged by a
       1 uA replica reaches 0.77 V after about 17 us, while the outputs
       already hold the reset level.
     - minor
     - A buffered VCELL, or a faster replica with a start-up precharge, and
       ready_us also waits for a correct code-16 conversion.
     - The VCELL study (cim/vcell.py and tests/test_vcell.py) reports the
       time for code 16 to read within half a step after a 1 us ramp at
       every corner. The startup bench is not written yet.
   * - 21
     - At tt, after a run of code-16 conversions, a replica with a time
       constant of about 2 us leaves VCELL 0.5 mV low, so code 16 reads
       0.09 step low.
     - minor
     - A code-16 kick must decay to 0.02 step within one conversion.
     - The VCELL study, which reads codes 16 and 8 after a code-16 run and
       after idle conversions at every corner, and the transfer bench's
       vcell_memory_steps on the block's schematic, 0.002 to 0.009 step in
       the last run. Earlier runs read up to 0.037 step, of the size of the
       solver's error at a 0.5 ns step (README, What the block's schematic
       leaves open).
   * - 22
     - With the capm spacing, the bottom-plate spacing and a dummy ring, the
       MIM array is about 11,300 to 12,700 um2 and the VCELL capacitor about
       2,700 to 3,000 um2, about 19,000 to 20,700 um2 before routing.
     - minor
     - The budget uses the real pitch, and devices may sit under the MIM
       array.
     - The area stretch row, once the block is laid out.
   * - 23
     - Each cell deviates by about 0.43 mV at 1.7 %, while reltol = 1e-3
       allows about 1 mV on a 1.3 V node.
     - minor
     - The benches run at reltol = 1e-4.
     - The [spice] options of signoff/cim_column.toml and every run of
       cim/spice.py use reltol = 1e-4. ``python -m cim.crosscheck
       --accuracy`` compares the transfer bench's first nine codes at
       reltol = 1e-4 and 1e-5 (README, Accuracy and CPU time). No test in CI
       compares the two tolerances.

Findings from the joined design
-------------------------------

The sizing study's op-amp, switch and VCELL designs were joined into one
schematic of the block and run at the five corners, and the conversion with a
quarter of Cc was run as well.

.. list-table::
   :header-rows: 1
   :widths: 7 37 8 29 19

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - With both Cc cut to a quarter, a code-16 conversion's difference
       settles within 1 ns of the sample edge, but the common-mode loop rings
       through the hold phase (15 mV peak to peak at tt, 32 mV at ss and
       128 mV at ff). A settling figure on the difference alone lets the
       compensation fault pass.
     - serious
     - settle_ns measures the difference and each of OUTP and OUTN, because
       the converter that follows samples both pins.
     - ``python3 -m cim.transfer`` with its ringing common-mode case in
       tests/test_transfer.py. The comp_cap_quarter_settling fault is not
       caught on the block's schematic (31.7 ns at worst) and stands in
       signoff/pending.
   * - 26
     - The op-amp's diode and the VCELL generator's reference diodes share
       the one 5 uA IBIAS input. The op-amp gets 3.77 uA and the generator
       1.23 uA, I_cell falls to about 0.25 uA and the cell step to about
       6 mV.
     - serious
     - IBIAS enters one diode, and the op-amp and the VCELL generator each
       get a copy pushed in from a PMOS mirror (spice/templates/bias.spice).
     - The transfer bench on the block's schematic at every corner: cell step
       22.4 to 29.6 mV and 273.0 uA of supply at tt.
   * - 27
     - One conversion of the joined schematic took 8.9 CPU-seconds at a
       0.05 ns step, about 5 CPU-hours for the plan's conversions.
     - serious
     - The block's transients use a 0.5 ns maximum step, the history cases
       run at the corners only, and the CPU time is measured.
     - ``python -m cim.crosscheck --cpu``: 2.48 CPU-seconds a conversion in a
       corner run and 2.03 in a mismatch sample at tt. The extracted block is
       not built yet.
   * - 28
     - At fs, -40 C, after a 1 us supply ramp with RST and SMP high, the
       boosters still hold plain VDD, the reset switch is off, RBL sags and
       the first code 16 reads 3.3 steps low.
     - minor
     - None in the design. The boost capacitors charge at the first Gap and
       the first sample edge, and ready_us waits for a correct code-16
       conversion.
     - The startup bench, not written yet. The transfer bench starts with
       two warm-up conversions that are not judged.
   * - 29
     - While the cells sink, the sample switch's gate sits more than VDD above
       the bitline, because the boost follows VBL. Booster, pulse and
       wordline driver devices exceed VDD on their edges.
     - serious
     - None yet.
     - The startup bench, not written yet.

Finding from a probe of the op-amp
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 37 8 29 19

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - In unity feedback, a 0.4 V falling step on one output draws about
       60 uA through Cc = 1.5 pF from the cascode source against about 19 uA
       of stage-1 PMOS current. The cascode cuts off, the compensation is
       lost, and with a stiff common-mode loop both outputs latch near 0.1 to
       0.2 V.
     - serious
     - Keep Cc times the fastest fall under the stage-1 PMOS current, or
       limit the fall, and let the start-up detector release a latched
       amplifier. Here a fixed sink on each stage-1 output keeps its cascode
       on, and the common-mode feedback raises the controlled loads while the
       summing nodes sit high in reset.
     - The sizing study's conversion transient at every corner, which
       reports the least cascode current, the lowest output and the
       detector's output during the reset after code 16 (doc/sizing.rst),
       and ``test_cascode_kept_on`` of tests/test_sizing.py. The transfer
       bench runs code 16 before code 0 at every corner on the block's
       schematic.

Parts found sound
-----------------

The review of the plan found the following parts sound. Sensing the common
mode at the summing nodes holds both bitlines with the same loop sign in
reset, integrate and hold. The current-source read stack turns the
summing-node lag and the switch drop into less than 0.02 step. Noise, supply
current and the nominal phase margin close with the numbers of the plan.

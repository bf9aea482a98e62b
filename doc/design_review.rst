Design review
=============

The review of the plan covers the plan of the compute-in-memory column, which
is the 16-cell weight column with its virtual-ground read-out and the gunlay
layout library. It worked concrete cases through the plan at the worst corner,
by reading and hand calculation, and kept only faults that it could show with
a failing case.

The block's benches, layouts and faults do not exist in the repository yet.
Where the last column of a table names a bench or a fault, it is the one of
the Verification section of the plan, and the column says whether it is
written.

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
     - Transfer and pattern benches at every corner, not written yet.
   * - 2
     - At tt with code 16 every 200 ns, sixteen rows draw 6 to 26 fC each
       from the replica node, which sources only 1 uA. The node sags and
       collapses at each rising edge, so the endpoint INL is several steps.
     - serious
     - The static VCELL gate of finding 1 draws no wordline charge. The
       current-source device sits at VSS and couples into VCELL only through
       its drain overlap, budgeted at 0.5 mV at code 16.
     - VCELL disturbance printed by the transfer bench at code 16, and the
       back-to-back code sweep, not written yet.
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
     - Transfer bench with the codes back to back in one transient (16 before
       0) at every corner, and the switch resistance in the sizing study,
       not written yet.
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
     - The comp_cap_quarter_settling fault in every sign-off run, and the
       sizing study's prediction, not written yet.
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
     - CI run time printed on every landing, not written yet.
   * - 7
     - At sf, -40 C, 1.62 V a PMOS stage 2 puts the stage-1 output at 0.29 V
       and leaves the input pair 0.11 V of drain-source voltage, about its
       saturation voltage. At ss, 125 C the plain two-stage gain is about
       60 dB, with no margin.
     - minor
     - Stage 2 is NMOS common-source, which puts the stage-1 output near
       0.75 V, and the stage-1 loads are cascoded.
     - Openloop bench at every corner, not written yet.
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
     - Loop bench at fs and ff, -40 C, in reset, not written yet.
   * - 11
     - At tt with every weight 1 and code 16, the current-source devices give
       about 11 fC of channel charge to VCELL. On 0.55 pF of gate load VCELL
       jumps 20 mV and recovers over about the 50 ns window, a bow of about
       0.6 step (0.9 with mismatch).
     - serious
     - At least 3.5 pF of MOS capacitance on VCELL, which holds the bow near
       0.15 step and takes about 1,000 um2.
     - Transfer bench (INL and the VCELL step at code 16) at every corner,
       not written yet.
   * - 12
     - At fs, -40 C, 1.62 V a replica with the two switches above its
       current-source device has their sources near VCELL (about 0.77 V),
       60 mV below threshold. I_cell falls to 0.2 to 0.4 uA, a third of the
       gain, and the INL, normalised to the measured step, still passes.
     - serious
     - The replica is the current-source device alone. The cell_step row
       (18 to 32 mV at every corner) holds the gain, and the transfer bench
       prints the measured step.
     - The cell_step row and the pattern bench at fs, -40 C, not written
       yet.
   * - 13
     - At ff, -40 C, 1.98 V, at start-up with every node at 0 V and RST high,
       a booster referenced to VBL drives the switch gates to VBL + VDD while
       their sources and drains sit near 0 V, for up to 10 us. Sign-off does
       not judge device voltages.
     - minor
     - The boosters hold their gates at plain VDD until the start-up detector
       sees the summing-node common mode near VBL. The startup bench prints
       the largest gate-source and gate-drain voltage of every switch, and
       the project's own check holds it to the corner's VDD.
     - Startup bench and that voltage check, not written yet.

Second review of the plan
-------------------------

The second review of the plan read the fixed plan again and found the three
cases below. They come from reading the plan, and nothing was simulated. The
arithmetic of each case was redone, and each holds for the plan as it
stands. None of the parts concerned is built yet, so each fix is to be
adopted before its part is drawn or its bench is written. In particular, you
should not take the conversion timing of the plan into a bench before Reset is
lengthened as case 2 describes.

.. list-table::
   :header-rows: 1
   :widths: 7 37 8 29 19

   * - Case
     - Failing case
     - Severity
     - Fix to adopt
     - Covered by
   * - 1
     - At ff the booster puts VBL + VDD = 0.9 + 1.98 = 2.88 V on the gates of
       the antiphase dummy switches on the bitline side while SMP is low. At
       power-up with RST = 1 and SMP = 0, or after a long hold in which the
       bitline leaks down, the bitline is far below VBL, and their gate oxide
       holds about 2.8 V against the corner's VDD.
     - serious
     - The dummy gates are boosted only for a short pulse after each sample
       edge, while the bitline still sits at VBL, and are driven at plain VDD
       otherwise. Plain VDD alone would leave them without a channel at fs,
       -40 C, 1.62 V, for the reason of finding 3. The startup bench's
       gate-voltage check also runs with SMP low and after a long pause.
     - Startup bench with its gate-voltage check, not written yet.
   * - 2
     - At tt, after code 16, OUTP must fall 0.4 V within the 40 ns Reset
       phase. Cc = 3 pF needs 1.2 pC, which 30 uA of stage-1 load current
       delivers in 40 ns of slewing alone (29 ns with the 12 uA common-mode
       allowance), and linear settling from 80 mV to 4 mV with a 5 ns time
       constant adds about 15 ns. If RST falls while X+ is still 80 mV off,
       the charge on its 0.6 pF adds about 24 mV, one cell step, to the next
       result.
     - serious
     - The sizing study's budget gets a term for reset slewing and settling.
       Reset is lengthened by about 25 ns, and the later edges move with it
       into the 53 ns of Hold that the settling limit leaves spare.
     - Transfer bench with the codes back to back (16 before 0), not written
       yet.
   * - 3
     - At tt, the transfer bench measures the mismatch INL for one fixed row
       order, but other sets of active cells can exceed the specification's
       0.5 step. With the 1/2 current source at 4.9 % sigma, the weakest 8 of
       16 cells fall short together by about 16 x 0.8 x 4.9 % / 2 = 0.31 step
       in an average sample and about 0.42 step in the worst of 20. With the
       VCELL bow of finding 11 of the same sign at mid-code the error is
       about 0.57 step, while the fixed-order sweep reports at most about
       0.45.
     - serious
     - In each mismatch sample the bench derives every cell's deviation from
       the sweep, and inl_steps reports the worst set of cells for each
       count, bow included.
     - Mismatch runs of the transfer bench, not written yet.

Parts found sound
-----------------

The review of the plan found the following parts sound. Sensing the common
mode at the summing nodes holds both bitlines with the same loop sign in
reset, integrate and hold. The current-source read stack turns the
summing-node lag and the switch drop into less than 0.02 step. Noise, supply
current and the nominal phase margin close with the numbers of the plan.

Design review of saruwb
=======================

The plan was reviewed before any circuit existed, and a second review added
four cases later. Every finding below was checked against the circuit as it
now stands. The "Covered by" column names the run or test, and where a figure
is given it comes from the schematic (``signoff run signoff/saruwb.toml``
unless another command is named). No limit of the specification was eased.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A series-resonant input with loaded Q 1.5 has 77 ohm of reactance at
       3.0 and 5.0 GHz, so S11 is about -4.3 dB at both edges.
     - serious
     - Loaded Q near 0.7: about 3.3 nH (Lg1 2.63 nH, Ls1 0.66 nH) against
       about 600 fF (Cex 420 fF with Cgs of M1), with M1 at 210 um.
     - Row s11, sparam bench: -8.46 dB at tt. Missed at ss_hot (-4.77 dB),
       listed as open.
   * - R2
     - An interstage tuned at 5 GHz shorts d1 there and droops the top of
       the band by 2 to 13 dB.
     - serious
     - Stagger-tuned interstage with M2 narrowed to 100 um, whose Miller
       capacitance had pulled the series resonance down. The parallel peaks
       of L1 sit near 2.5 and 5.5 GHz around the series resonance, and the
       shunt-peaked load rises with frequency.
     - Rows s21 and flatness, sparam bench at tt: S21 at least 16.85 dB,
       flatness 3.86 dB (a stretch row, missed).
   * - R3
     - Without a cascode, Cgd of M1 sees the inductive d1 node and the input
       resistance goes negative below the band, worst at ff_cold.
     - serious
     - Common-gate cascode M1c, gate bypassed by MIM locally and in the bias
       block.
     - Rows rollett_k, delta and s11 from 0.1 GHz, sparam bench at ff_cold:
       K at least 54.2, abs(delta) at most 0.897, S11 at most -7.56 dB.
   * - R4
     - A common-source detector with its load to vdd falls with tone level,
       and an abs() in the measurement would hide it.
     - serious
     - The detector current is folded through a pfet mirror into a load to
       vss, so atest rises. The slope keeps its sign in the measurement.
     - Rows det_monotonic and det_slope, detector bench at tt: slopes 13.3 to
       41.1 mV/dB, all rising. pytest cases test_detector_slopes with a
       falling step, worst first and last.
   * - R5
     - A dead bias passes the start-up and small-signal benches, because
       settle_us is measured against its own final value and an .op can land
       in the zero state.
     - serious
     - The start-up acts in DC. Every bench withholds its figures when the
       supply current lies outside half to twice the corner's expected
       value, and the start-up bench also withholds idd_ma and settle_us
       then, and settle_us while the start-up device carries more than 1% of
       the reference.
     - Start-up bench at ss_cold: settle_us -0.82 us, start-up current
       3.5e-12 of the reference. Planted fault startup_gate: all five corners
       give no settle_us, so row bias_settle catches it.
   * - R6
     - Threshold mismatch of a small detector moves the slope by 15% a sigma,
       and the worst of 20 samples nears 2.6 mV/dB.
     - serious
     - Detector, replica and mirror input each 20 um^2 of gate. The mirror
       gain was set to 6 for the LNA's gain of about 17 dB.
     - Row det_slope, 20 fixed-seed samples at tt: least 9.07 mV/dB.
   * - R7
     - Settling of atest and the detector bench's CPU time were
       underestimated.
     - moderate
     - Load, filter and gates about 0.7 kohm at tt with a mirror gain of
       18 (a settling time constant of 8.8 to 10.1 ns at tt with the 10 pF
       pin), 40 ns a level read by extrapolating each level's settling,
       tones from the operating point, 245 ns of run.
     - Detector bench times in the README; doc/detector_reference.md (R44).
   * - R8
     - The follower loses about 7 dB, and S22 caps Zout near 26 ohm.
     - moderate
     - M3 narrowed to 50 um at 3.5 mA so Zout stays near 50 ohm. Cout is
       10 pF.
     - Rows s21 and s22 at ss_cold: 15.06 dB and -16.35 dB.
   * - R9
     - The constant-gm current falls at ss_cold and the buffer clips earlier.
     - moderate
     - Headroom checked at each corner's own current. The current ratios of
       this bias are 0.66 at ss_cold and 1.46 at ff_hot, not the plan's 0.55
       and 1.7. The pass window is derived per corner by ``make pass-window``.
     - Detector bench at ss_cold: monotonic, least slope 8.64 mV/dB.
   * - R10
     - K was judged on coils that never resonate.
     - moderate
     - The coil model puts 12.5 fF per nH at each port through 25 ohm to
       the substrate. Self-resonances are listed in the datasheet.
     - Rows rollett_k and delta, sparam bench at ff_cold: K at least 54.2.
   * - R11
     - An undriven test input half-enables the detector.
     - moderate
     - Weak pull-down (nfet 0.42/15, about 4 uA) on test.
     - Start-up bench, with test leaking 10 Mohm to vdd: supply current
       9.36 mA at tt, the test-off value.
   * - R12
     - A circuit value that the model reads moves model and transistors
       together, so row model_s21 cannot catch it.
     - moderate
     - The interstage fault is to be caught by row s21, with the model's S21
       shown to move with it.
     - Not built yet, listed as open.
   * - R13
     - A noisy 50 ohm load adds to the output noise, and a matched attenuator
       would read twice its loss.
     - minor
     - The noise bench's source resistor and load are noiseless, and the
       290 K source noise is added in the measurement.
     - Row nf. pytest case test_attenuator_noise_from_ngspice: a 6 dB pi
       attenuator reads 6.02 dB.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The detector's rise scales with a constant that moves with the
       corner, so a window set by the weakest corner passes parts well below
       9 dB at other corners.
     - serious
     - Not built yet. The window is to be set at a fixed test temperature
       and supply, from the greatest rise at S21 of 9 dB over the process
       corners, and low-gain copies must fail it.
     - Listed as open (pass_window).
   * - C2
     - An oscillation around M2 (inductive gate, capacitive source) can hide
       behind smooth .sp figures.
     - serious
     - Held. With Cbyp at 4 pF, S21 peaked to 27 to 31 dB near 6 GHz and K
       fell to 3.3. Cbyp is now 10 pF. The main bench kicks the input with
       a 20 ps pulse before the tone, at every corner, and withholds gain_db
       unless g2, s2 and rfout ring down.
     - Rows main_gain and main_gain_tt: greatest ring-down ratio 3.3e-5 at
       tt, gain 16.59 dB.
   * - C3
     - M2's gate bias must sit at or above vdd at ss_cold, and the replica
       that makes it loses its current.
     - serious
     - Held for a stack of replica gate-source voltages. vb2 is 12/13 of vdd
       from a resistor divider, so it stays vdd/13 below the rail, and s2 is
       0.58 V at ss_cold.
     - Own row vb2_headroom, at least 0.1 V: 0.132 V at ss_cold and ss_hot.
   * - C4
     - A loaded Q of 0.95 leaves no S11 margin at typical and misses -7 dB
       at corners.
     - serious
     - Held. Loaded Q near 0.7, as in R1.
     - Row s11: -8.46 dB at tt, -7.10 dB at ff_hot. Missed at ss_hot, listed
       as open.

Findings of the review of the first circuit
-------------------------------------------

These cases were measured on the first circuit. Figures in the "Covered by"
column come from the extracted core unless they say "schematic", from
``signoff sim signoff/saruwb.toml BENCH --corner C`` (or
``signoff/core.toml`` for the headroom bench), and the same rows are judged
by ``signoff run`` in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - At ss_hot M1c held 0.18 V at 1.0 V of gate-source voltage, out of
       saturation, because M2's body at vss lifted its gate-source voltage
       to 1 V. S11 reached -4.77 dB.
     - serious
     - M2's body is tied to s2 in an isolated p-well, and M1 runs at
       14 uA/um, so its saturation voltage falls to 0.11 to 0.15 V. The
       stack is held at saturation plus 50 mV on the core alone.
     - Row stack_headroom of signoff/core.toml, headroom bench, all five
       corners: least 0.074 V (M1c at ss_hot). Row s11 at ss_hot:
       -9.58 dB.
   * - R15
     - The noise figure rose from 4.92 dB at tt to 6.59 dB at ss_hot, set
       by M1's gm over the input capacitance.
     - serious
     - M1 widened to 375 um at the same 5.2 mA (gm 52 to 66 mS at tt), Cex
       cut from 420 to 105 fF, the interstage retuned, and the buffer
       brought to 2.9 mA to pay for the current. Six attempts are recorded
       in the design notes.
     - Row nf, noise bench: greatest 4.93 dB, at ss_hot. On the schematic
       every locked corner is at most 4.95 dB, inside the 5.2 dB aim.
   * - R16
     - The supply current spread from 8.03 to 10.39 mA over 30 mismatch
       seeds, so about one part in ten failed the 10 mA limit.
     - serious
     - The reference and its mirror set most of the spread. The beta
       multiplier's nfets went to 4/4 um, the pfet mirror to 16/2 um units,
       M1's replica to four 5 um fingers and M4's to 4 um.
     - Own row idd_mismatch, 30 samples at tt (with s21_mismatch,
       s11_mismatch and nf_mismatch). Schematic: 8.19 to 9.35 mA.
   * - R17
     - With every coil 10% high, S11 at tt was -6.17 dB.
     - moderate
     - The crossings hold the coils 5% below and above their values with
       their port capacitance 20% off, at tt and at the ss_hot conditions,
       and the datasheet states that tolerance.
     - signoff/crossings.toml, rows s21, nf, s11, s22, rollett_k and delta
       at the eight coil crossings, recorded in doc/crossings.md by
       ``make crossings``: S11 at most -8.12 dB and the noise figure at most
       5.09 dB there. At the process crossing of slow transistors with low
       resistors at 85 C, S11 is -5.54 dB, listed as open.
   * - R18
     - L1 and Lg2 resonated at 7.0 and 5.9 GHz, so their Q at 4 GHz was 4.7
       and 3.6 and the tuning leaned on an estimated port capacitance.
     - moderate
     - Lg2 is now 4.84 nH and resonates at 9.3 GHz. L1 (6.33 nH, 7.1 GHz)
       still works near its resonance. The datasheet's coil table gives each
       coil's value, self-resonance, Q at 4 GHz, port capacitance and
       tolerance.
     - Datasheet coil table, from an AC run of ip/coil.spice. Coil crossings
       with the port capacitance 20% off.
   * - R19
     - The coil model's comment named a 100 ohm substrate resistance while
       the model used 25 ohm.
     - minor
     - Comment mended.
     - Reading of ip/coil.spice.
   * - R20
     - No run showed the bias loops' stability.
     - moderate
     - Bench biaskick steps vdd by 50 mV with a 0.5 ns edge from the
       operating point and compares successive lobes of the slope of vb1,
       vb1c, pgate and ngate. A two-pole loop with 45 degrees of phase
       margin reads 0.23.
     - Own row bias_ring at tt, ss_cold and ff_cold, at most 0.23: 0 at
       every corner. pytest cases test_biaskick_* with two-pole responses of
       known ratio, a monotonic settle and garbled files.
   * - R21
     - The README's single-bench command failed outside make, because the
       bench's post needs scikit-rf.
     - minor
     - The README puts the project's environment first on PATH before any
       ``signoff sim``.
     - Reading of the README, Getting started.
   * - R22
     - Benches that read device currents inside the core cannot run on the
       extracted netlist, which renumbers devices.
     - serious
     - g1, n1, pgate, ngate and kick are nets of the core's top level. The
       startup bench reads the start-up gate kick and holds settling while
       it is above 0.3 V, where the start-up device carries at most 0.016%
       of the reference. The headroom bench copies node voltages onto probe
       transistors of its own.
     - First run of every bench on the extracted core: each prints its
       figures at all five corners.
   * - R23
     - A fault planted in the schematic of the core no longer reaches the
       simulated netlist once the core is extracted.
     - serious
     - tests/faults/startup_gate.patch changes the layout script as well as
       ip/bias.spice, and its fault entry rebuilds the layout with
       ``make gds``. tests/faults/missing_via.patch removes the via that
       joins M1c's gate to vb1c.
     - The faults check of ``signoff run``: bias_settle catches the start-up
       fault, lvs catches the missing via. The interstage fault,
       tests/faults/interstage_slip.patch, types Lg2 in ip/saruwb.spice as
       48.4n, outside the core, so it reaches the extracted netlist without a
       new layout. Row s21 catches it (fault interstage_s21), and
       ``python -m saruwb.model check --s21-min 9`` reads the model's S21 at
       4 GHz as -22.05 dB on the faulted copy against 16.84 dB on a clean
       one (fault interstage_model).
   * - R24
     - A model without body transconductance reads S21 about 1 dB high,
       because M3 follows with its body at vss and M1c has the same term.
     - serious
     - Each transistor's hybrid-pi in saruwb/model.py carries gmbs and Csb
       from the same operating point of the schematic core, with the body
       at AC ground (M2's body on its source, where gmbs drops out).
     - Row model_s21 at all five corners on the extracted core, bench model:
       at most 0.41 dB (ff_cold). The same operating points with gmbs and
       Csb set to zero read S21 0.52 to 0.67 dB higher, which would put the
       error at up to 1.03 dB (ss_hot). pytest case test_follower_body_term
       holds the follower's gain to gm over gm + gmbs + gds + 1/50 ohm.
   * - R25
     - A window taken from the process corners with a nominal detector lets
       parts near 7.5 dB pass, because a strong detector and the resistor
       and MIM crossings add up to 1.5 dB of rise.
     - serious
     - ``make pass-window`` runs the production tones on the extracted core
       at 27 C and 1.80 V at every process corner with typical, high and
       low resistors and MIM, with 20 mismatch samples at tt, and sets the
       lower limit from the greatest rise of a 9 dB part with a detector
       3 sigma strong. It then holds good parts at a detector 3 sigma weak,
       and a low-gain copy (tests/faults/low_gain.patch) at 3 sigma strong.
     - The pass-window run, recorded in doc/pass_window.md: the lower limit
       is 11.72 mV at -30 dBm, from 10.36 mV at fs_low_rc and a sigma of
       4.11%. The least good part reads 17.26 mV (ff_high_rc, detector
       3 sigma weak) and passes, and the copy with 8.06 dB of gain at
       fs_low_rc reads 7.60 mV with a detector 3 sigma strong and fails.
       pytest cases in tests/test_passwindow.py hold the limit, the weak
       and strong factors and a passing low-gain copy to known answers.
   * - R26
     - A configuration of kind analog with two slow corners cannot run.
     - moderate
     - signoff/core.toml holds all five corners, with the headroom row.
     - ``signoff run signoff/core.toml`` in CI.

Findings of the review of the signed-off circuit
------------------------------------------------

These cases were measured on the circuit that was signed off before the
power-down pin was added. Figures in the "Covered by" column come from the
extracted core, from ``signoff sim signoff/saruwb.toml BENCH --corner C`` (or
``signoff/crossings.toml`` and ``signoff/core.toml`` where named), and the
same rows are judged by ``signoff run`` in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R27
     - The noise figure misses at ff transistors, high resistors and MIM,
       85 C (5.48 dB at 1.89 V, 5.66 dB at 1.71 V), and the crossings ran
       at one supply end only.
     - serious
     - The bias reference runs its pair in weak inversion, so its current
       goes as n kT ln(8) / (q R). It follows the resistor corner as 1/R and
       hardly the transistors' mobility, where the strong-inversion pair
       drew 1/(mu R^2), so the current at ss with low resistors and 85 C
       falls from 13.6 to 11.4 mA and at ff with high resistors rises. The
       start-up sense is a copy of a reference unit, because the first run
       over both supply ends found the start-up held on cold at 1.89 V.
     - signoff/crossings.toml runs the RF rows at the 36 crossings of
       process, resistors and MIM, supply and temperature, and at the coil
       crossings at both ends, in CI. doc/crossings.md gives each row's
       least margin. In the run of commit f27304a in CI the least margins
       are 0.63 dB for S11 (ss, low resistors, -40 C, 1.89 V) and 0.09 dB
       for the noise figure (5.41 dB at ff, high resistors, 85 C, 1.71 V,
       and 5.21 dB there at 1.89 V). The 0.3 dB noise aim is missed at
       those two crossings, with the attempts in doc/design_notes.md.
   * - R28
     - The supply current holds 10 mA under mismatch by 0.05 mA, and the
       extracted core spreads wider (sigma 0.43 mA) than the schematic
       (0.27 mA).
     - serious
     - Over seeds 1 to 1000 the two netlists spread 0.420 and 0.386 mA,
       so most of the gap was the sampling of 30 seeds. The rest comes from
       the kit's nfet mismatch, which grows for narrow instances and so
       for the extracted core's one-finger instances. Most of the variance
       (73%) came from the beta multiplier's pfet pair, now two 16/4
       fingers a side (four times the area) drawn ABBA.
     - Row idd_3sigma (statistic 3sigma, 30 samples at tt): 9.78 mA in
       the CI run of commit f27304a (30 samples from 7.99 to 9.36 mA).
       ``make mirror-mismatch`` runs bench/mirror_mismatch.sp, the replica
       source and M1 against its replica as drawn and as one instance each:
       sigmas 0.752% and 0.730% for the pfet mirror, 3.47% and 3.11% for
       M1 over its replica (1000 seeds, recorded in doc/design_notes.md).
   * - R31
     - With the bias held off, the vb2 divider, the start-up pull-up and an
       en pull-up sized like test's pull-down leave 11.6 uA (tt) and
       15.3 uA (ff_cold) flowing.
     - serious
     - The divider's foot (xfoot) and the start-up pull-up (xstart_pullup)
       are opened by the enable logic, every bias line is pulled to its
       off rail, and en's pull-up is eight long pfets in series, well under
       0.2 uA.
     - Rows pd_current_tt and pd_current, bench powerdown: 0.31 uA at tt,
       0.25 to 0.56 uA at the other corners (ff_hot greatest). Row
       en_pullup, bench pullup: at most 0.19 uA (ff_cold). The
       planted fault tests/faults/divider_foot.patch (foot left closed in
       the schematic and the layout script) must fail pd_current_tt, a
       [[fault]] of signoff/saruwb.toml.
   * - R32
     - Wake from power-down takes 1.12 us at ss_cold, because the start-up
       drags pgate 0.09 V past its final value while 11 pF of mirror gates
       hang on it.
     - serious
     - The replica sources moved to a gate of their own (pmirror), fed by
       two copy units of the reference, so the beta multiplier's gate
       carries only its own mirror. Both start-up devices sink through one
       divider unit, which holds their pull near the reference current.
       doc/design_notes.md gives the five attempts.
     - Row wake, bench powerdown, at all five corners: 0.42 us (ff_cold) to
       0.64 us (ss_hot). Row
       wake_repeat holds the settled currents after the two wakes within
       1% of each other.
   * - R36
     - bench/headroom.sp typed each coil's DC loss a second time.
     - minor
     - The headroom bench takes the core and the coils from ip/saruwb.spice,
       with the coils' series losses in one place.
     - ``signoff sim signoff/core.toml headroom`` at tt and ss_hot gave
       0.1459 and 0.0761 V on the circuit of commit a786ca5, before the
       change, and the same on commit 34664eb, which made it. Row
       stack_headroom in signoff/core.toml holds it at every corner.
   * - R38
     - The bias-ring row never judged a lobe: a fast recovery at the
       window's start hid a slow ring, so every corner read 0.
     - serious
     - The first lobe is split off at the slope's first turn, and the later
       lobes get a floor of their own. A line above the floor with fewer
       than three lobes withholds the figure unless it holds within the
       floor over the second half of a 3 us window, where it reads the
       bound 0.1.
     - pytest cases test_biaskick_ring_behind_a_fast_recovery (true ratios
       0.3 and 0.8 read within 0.02), test_biaskick_bounds_a_settled_monotonic_line
       and test_biaskick_withholds_a_line_still_moving. Row bias_ring,
       bench biaskick, at tt, ss_cold and ff_cold: 0.1, the bound of a line
       that settles without three lobes, at all three.
   * - R40
     - Two identical Touchstone files gave an S21 shift of 0, which passed,
       and the detload bench recorded nothing from its TEST-high run.
     - moderate
     - detload records the detector's current in the TEST-high run, and the
       shift is withheld unless that current is at least 0.05 mA.
     - pytest cases test_shift_identical_files_need_proof and
       test_shift_needs_the_detector_current. Row det_s21_shift, bench
       detload: in the CI run of commit 7fd6768 the detector draws 0.28 to
       0.58 mA in the TEST-high run at the five corners (0.11 to 0.23 mA
       with the earlier mirror gain of 6), and the shift is at most
       0.046 dB (ss_hot).

Findings of the review of the power-down, the crossings and the gain's shape
----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R44
     - On a fresh clone of commit 4d0e0e3 on a slower 8-core machine,
       ``.ci/run`` took 5,951 s of its 7,200 s, and one detector run took
       1,262 s on average, 89% of the sign-off's run time.
     - serious
     - The detector settles three times faster (mirror gain 18 into a
       third of the load), holds 40 ns a level on a fixed 10 ps step, and
       its post extrapolates each level. main, biaskick and iip3 run with
       KLU and longer quiet steps. No limit, ``minutes`` or ``patience``
       moved.
     - ``make detector-reference``, doc/detector_reference.md: the
       cheaper detector bench beside the bench of commit 4d0e0e3, and its
       least slope against a fixed 2.5 ps reference at tt, ss_hot, the
       least mismatch sample and the least crossing. The closing
       ``.ci/run``'s wall and processor time in the README.
   * - R43
     - The gain peaked outside the band, above the band's own gain: 27.6 dB
       at 6.5 GHz and 20.2 dB at 2.45 GHz at tt against 14.8 to 20.2 dB in
       the band (CI run of commit 4d0e0e3).
     - serious
     - Both interstage poles were held up by M2's bypassed source. A
       470 ohm resistor across L1 in the core damps them, Cex is off M1's
       gate and the coils are retuned (doc/design_notes.md, "Gain peaked
       outside the band, and the noise figure at the hot fast crossing").
     - Rows s21_below_band and s21_above_band, sparam bench, at the five
       corners in signoff/saruwb.toml and at the 68 crossings in
       signoff/crossings.toml. At the crossings the least margins are
       1.06 and 0.09 dB. ``make receiver`` gives the blocker's loss of gain
       in doc/receiver.md.
   * - R45
     - Lowering the gain to buy linearity breaks binding rows: the least
       S21 at the crossings was 11.21 dB, with 0.09 dB of noise figure
       margin at the same crossing.
     - serious
     - The floor was kept. The gain at 4 GHz rose instead, because the
       input without Cex passes more voltage to M1's gate, and shedding it
       with Ld cost 0.26 dB of noise figure there. The detector's mirror
       ratio is unchanged.
     - Rows s21 and nf at the crossings: least S21 13.90 dB and noise
       figure 5.18 dB (margin 0.32 dB), both at ff_high_rc, 85 C, 1.71 V.
       Row det_slope with 20 samples at tt: least slope 14.1 mV/dB.
   * - R47
     - A row holding 5.8 GHz at the band's least S21 conflicts with
       flatness and the noise figure.
     - serious
     - The out-of-band rows hold S21 outside the band to the band's
       greatest, and rank after the noise figure and flatness.
     - Rows s21_below_band and s21_above_band as in R43, with rows nf and
       s11 at the crossings (margins 0.32 and 0.63 dB). The stretch row
       flatness stays open at 2.7 to 4.3 dB, listed in signoff/pending.
   * - R48
     - A series resonance moved into the band doubles M2's negative gate
       resistance, and the ring-down check ran only at the five corners.
     - serious
     - The resistor across L1 puts the gate loop's net series resistance
       well above zero. L1 and Lg2 are 5.25 and 5.24 nH, so every coil
       self-resonates at 1.5 times the band's top or more.
     - Rows gate_loop_resistance (bench gateloop, least 72.8 ohm at the
       low resistor and MIM crossings, coils at a Q of 8 and 16),
       kick_ringing (bench kick, at most 2.8e-6 of the first swing 15 to
       30 ns after the kick, at ss_low_rc and ff_low_rc at -40 C and
       1.89 V) and coil_srf (bench coils, least 7.66 GHz at
       tt_coil_high_cap_high), all in signoff/crossings.toml.
   * - R50
     - The 6.5 GHz peak was held down only by the coils' loss: with every
       coil at a Q of 16 a kick at rfin still rang at an eighth of its first
       swing 17 ns later.
     - serious
     - The peak's cause, M2's bypassed source against a lightly damped
       interstage, is damped by the resistor across L1 rather than by the
       coils' loss.
     - Corners tt_low_rc_coil_q16, ss_low_rc_coil_q16 and
       ff_low_rc_coil_q16 in signoff/crossings.toml, with every coil at a
       Q of 16 (parameter coil_q): rows rollett_k_coil_q16 (least K 20.1),
       kick_ringing, gate_loop_resistance, s21_below_band_coil_q16 and
       s21_above_band_coil_q16. The last is open at 0.50 dB and listed in
       signoff/pending.
   * - D1
     - The datasheet allowed a shared ground lead, en open with a pad, and
       higher-Q coils, where rows fail.
     - moderate
     - Operating conditions, ports, Power-down and Coils now exclude them.
     - Words only; no bench runs these cases.

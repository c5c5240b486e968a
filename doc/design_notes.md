# saruwb design notes

Each entry is a failure met while the design was built, with its cause and the fix. Figures are from ngspice on the schematic at the typical corner (tt, 1.80 V, 27 C) unless an entry says otherwise. The early entries were found with the RF path alone and ideal bias references in a scratch deck, before the bias block existed.

## Input match missed S11 at 3 GHz

With the plan's loaded Q near 0.95 (Cex 400 fF, Lg1 2.5 nH, Ls1 0.5 nH) S11 was -5.8 dB at 3.0 GHz. The reactance of the input loop moved by about 70 ohm across the band, so one edge always fell outside -7 dB. The fix follows the second review's case on the input Q: the loop now has about 3.4 nH (Lg1 2.57 nH, Ls1 0.80 nH) against about 600 fF (Cex 420 fF plus Cgs of M1), a loaded Q near 0.7. S11 is now -8.5 dB at the worst edge.

## Gain fell by 9 dB across the band

The first interstage (M2 200 um wide, L1 5 nH, Cs1 0.5 pF, Lg2 5 nH) gave S21 of 24 dB at 3 GHz and 15.8 dB at 5 GHz. M2's Miller capacitance pulled the series resonance of Cs1, Lg2 and Cgs2 down to 4 GHz, where it shorts d1, and left too little transimpedance above it. M2 was narrowed to 100 um and the interstage retuned by a seeded random search over L1, Lg2, Cs1, Ld and Rd. The parallel peaks of the interstage now sit near 2.5 and 5.5 GHz with the series resonance between them, and the shunt-peaked load rises with frequency to fill the top of the band.

## Noise figure over 5.5 dB at 5 GHz

Three attempts were needed.

| Attempt | Change | NF at 5 GHz |
|---|---|---|
| 1 | M1 160 um at about 3.8 mA, buffer 1.7 mA, coil ports through 100 ohm to the substrate | 6.7 dB |
| 2 | Stack current raised, M1 widened to 210 um, M1c narrowed to 140 um | 5.1 to 5.5 dB |
| 3 | Coil port loss brought inside the coil's Q (substrate resistance 25 ohm) | 4.8 dB |

The cause is the input's effective transit frequency. Cex, which the match needs, adds to Cgs, so gm1/(Cgs + Cex) is only about 12 GHz, and M1's channel noise grows with the square of frequency across the band. More current in M1 is the strongest lever. The first coil model also placed 100 ohm in series with each port capacitance, a loss that came on top of the series loss that sets the Q of 8 at 4 GHz and whose noise added about 0.3 dB at 5 GHz. The customer's Q of 8 is the coil's whole loss, so the substrate resistance was cut to 25 ohm, where the port loss is small.

## Output clipped at the main tone

With 21 dB of gain and 1.7 mA in the buffer, the -30 dBm tone gave 89 mV at rfout, at the clipping level I(M4) x 50 ohm, and the transient gain read 1.2 dB below S21. The buffer current was raised to 3.5 mA with M3 narrowed to 50 um, so that Zout stays near 50 ohm, and Ld was cut from 3.4 nH to 2.0 nH, which brought S21 down to about 16 dB without moving the noise figure.

## |delta| reached 0.955 at 0.1 GHz

With a 5 pF Cout, both ports are nearly open at 0.1 GHz (S11 0.994, S22 0.961), and |S11 S22 - S12 S21| came within 5% of its limit of 1. Cout was doubled to 10 pF, which brings S22 there to about 0.85 and |delta| to 0.86 at tt and 0.90 at ff_cold.

## S21 peaked near 6 GHz

With the real bias block in place, S21 rose to 27 to 31 dB at 5.8 GHz and K fell to 3.3 at tt and 2.1 at ff_cold. The 4 pF bypass at s2 was only 13 ohm at 3 GHz against 1/gm2 of 22 ohm, so M2 carried capacitive source degeneration, which gives its inductive gate the negative resistance -gm2/(w^2 Cgs2 Cbyp). Cbyp was raised to 10 pF and the coils retuned. K is now at least 54 at every corner and the peak is 22.6 dB at tt, at the cost of in-band ripple (flatness 3.9 dB at tt, a stretch row).

## Detector output ran into the rail

The detector was first sized for 6 mV/dB with S21 of 9 dB, with a mirror gain of 24. The LNA gives about 17 dB, so the top tone put atest at 1.69 V at tt, above the vdd - 0.4 V ceiling, and the last step compressed to 37 mV/dB. The mirror gain was cut to 6. atest now spans 208 to 474 mV at tt, with a least slope of 13.3 mV/dB.

## Detector levels depended on the time step

At the default reltol the detector's gate charge drifted by a few millivolts over the run and gave a false rise at the first level. At reltol 1e-5 the levels agree between 10 ps and 5 ps steps. The bench uses 1e-4, which agrees with 1e-5 within 0.2 mV/dB at tt. That agreement did not hold once the step was held fixed, as the entry on the detector bench on a slower machine shows.

## Detector bench too slow for 20 mismatch samples

With a 1 us supply ramp and 1.5 us before the first tone, all at a 10 ps maximum step, one run took 111 s. The bench now starts from the operating point, which the start-up reaches in DC, and holds each level for 160 ns, eight time constants of the pin. One run takes about 34 s.

## Bias replica and corner problems

A plain diode replica of M1 at L=0.15 ran M1 28% below its target because of the output conductance at the different drain voltages, so the replica now closes its loop through its own cascode. Generating vb2 as vdd less a reference-current drop put M1c out of saturation at ss_hot, where that drop grows, so vb2 is now 12/13 of vdd from a divider. Replicas narrower than 7 um tracked M1 poorly because they fall into another model bin, so the M1 replica is 8 um in two fingers. Some geometries stop the models with a fatal parameter check at the slow corner (nfet 4/1, pfet 0.42/20, and the test pull-down at l=20 at -40 C), so l=15 is used for the pull-down.

## Start-up bench passed a dead bias on idd_ma

With the planted start-up fault the bench printed idd_ma of 0.011 mA, which is inside the supply row's maximum of 10 mA and was stopped only by the sign-off's unit check. The start-up measurement now withholds idd_ma as well as settle_us when the settled current is outside half to twice the corner's expected value.

## S11 and noise figure missed at ss_hot

At ss_hot S11 is -4.77 dB at 5 GHz and the noise figure is 6.59 dB, while both rows hold at the other four corners. With d1 shorted to ground the input reactance at 5 GHz is 35.5 ohm at ss_hot against 28 ohm at tt, so the input resonance moves up with the slow process. With the interstage in place the reactance reaches 51 ohm, so M1c also isolates d1 less when hot, where its gm is lower and its drain-source margin is only a few millivolts. The noise follows M1's gm, which is 0.88 of typical there, at 85 C. The figures below are from the scratch copies of the blocks at ss_hot, with the coils unchanged.

| Attempt | Change | S11 at ss_hot | NF at ss_hot | Cost at tt |
|---|---|---|---|---|
| 1 | Cbyp 10 pF and coils retuned | -4.77 dB | 6.59 dB | none (the committed design) |
| 2 | M2 140 um and the replica shift cut from l=4.5 to 3.8, 70 mV more for M1c | -5.4 dB | 6.64 dB | S11 -7.7 dB |
| 3 | M1c widened to 210 um, then 280 um | -6.2 dB, then -7.6 dB | 6.83 dB, then 7.31 dB | flatness 6.6 dB, then 8.9 dB |

A wider cascode recovers S11 but detunes the interstage and costs noise, so the interstage must be retuned with it. Both rows stay open until the corners are closed.

## Cascode out of saturation at ss_hot

With M2's body at vss, body effect lifted M2's gate-source voltage to about 1 V, so s2 sat at 0.55 V at ss_hot and d1, one coil drop lower, at 0.44 V. M1c was left with 0.18 V across it at 1.0 V of gate-source voltage, below its saturation voltage of 0.20 V, and d1 lost its isolation from the input. Tying M2's body to s2 in an isolated p-well (deep n-well, n-well ring on vdd) lowered M2's threshold by about 0.1 V, and on its own raised d1 by 73 mV and brought S11 at ss_hot from -4.77 to -6.34 dB. The rest came from the retune below, which runs M1 at a lower current density, so its saturation voltage falls to 0.11 to 0.15 V. The stack headroom (least of Vds less Vdsat over M1 and M1c) is now at least 0.074 V on the extracted core at every locked corner (M1c at ss_hot), from the operating points of `signoff sim signoff/saruwb.toml` decks, and signoff/core.toml holds it at 0.05 V on the core alone.

## Noise figure and S11 at ss_hot, with margin

The first circuit gave 6.59 dB and -4.77 dB at ss_hot. The aim on the schematic was 5.2 dB and -7.5 dB at every locked corner, with S21 of at least 12 dB, so that extraction has room. M1's channel noise was half of the output noise at 5 GHz, and its gm follows the bias resistor, which is 14% high at the slow corners. All figures below are from ngspice on the schematic, in scratch copies of ip/ driven by the project's own sparam and noise decks.

| Attempt | Change | NF at ss_hot | S11 at ss_hot | Other result |
|---|---|---|---|---|
| 1 | M2's body tied to s2 | 6.46 dB | -6.34 dB | headroom of M1c 0.04 V |
| 2 | M1 widened to 420 um at the same current, Cex cut to 260 fF, coils unchanged | 6.38 dB | -6.53 dB | gm of M1 up from 52 to 70 mS, but the match moved |
| 3 | Seeded (1+1) search over M1, Cex, the five coils, Cs1, M2, Rd, the buffer and the bias currents, worst case over the five corners | 4.80 dB | -9.51 dB | S21 of 29 dB at 3 GHz and flatness of 7.6 dB, too much gain for the detector |
| 4 | The same search with S21 at 4 GHz held under 18.5 dB | 5.25 dB | -8.7 dB | 0.05 dB over the 5.2 dB aim |
| 5 | The same search with six crossings added (ss and ff with the other resistor corner, ff hot at 1.71 V, the coils 5% off with their port capacitance 20% off) | 5.06 dB | -8.9 dB | K fell to 0.05 at ss with low resistors at 85 C, where M1c left saturation and the interstage peaked at 25 dB near 5.4 GHz |
| 6 | Attempt 5 with K of at least 3 at every crossing in the search, M1 at 375 um, the buffer at 2.9 mA and M3 at 50 um for S22 | 4.93 dB | -9.44 dB | the design in ip/, before M3 was narrowed for S22 (below) |

The levers were, in order of effect: M1 at 14 uA/um instead of 25 uA/um, so gm rose from 52 to 66 mS at 5.2 mA; Cex cut from 420 to 105 fF, so the gate sees less capacitance for the same Q; and an interstage whose series resonance sits near 6.6 GHz, which lifts the top of the band. The price is gain tilt. Flatness, a stretch row, went from 3.9 dB to 6.6 dB at tt, because the gain at 3 GHz rose with the interstage. The search's weight on flatness was kept low because every attempt to hold it near 4 dB cost 0.3 to 0.5 dB of noise at ss_hot (attempt 4, and a run with flatness held at 3.5 dB that stood at 5.57 dB when it was stopped).

## Supply current spread under mismatch

Over 30 mismatch seeds at tt the supply current of the first circuit spread from 8.03 to 10.39 mA (sigma 0.51 mA). The spread was common to M1 and M4 (correlation 0.77), and both followed pgate (correlation -0.87), so the reference and its pfet mirror set most of it, not the replicas alone. The beta multiplier's nfets went from 2/2 to 4/4 um, the pfet mirror from 8/1 to l=2 units of four 4/2 fingers, M1's replica from one 8 um device to four of M1's 5 um fingers, and M4's replica from 2 to 4 um. In a scratch operating-point run over seeds 1 to 30, sigma fell to 0.27 mA at a mean of 8.78 mA, greatest 9.35 mA.

## Crossings of the first circuit

`make crossings` on the first circuit missed S11 at ten of the fourteen crossings (worst -3.62 dB, ss with low resistors and capacitors at 85 C) and the noise figure at six (worst 7.12 dB, ff with high resistors and capacitors at 85 C). Every crossing is now a case in signoff/crossings.toml, held to the specification's rows, and doc/crossings.md records the current figures.

## Bias-kick figure read solver wiggles

The ring figure of the biaskick bench compares lobes of each bias line's slope. At ff_hot, pgate settles within 1 ns of the supply edge and then moves by only 50 uV, and the turns of that residue read as a ring ratio of 0.43. A line whose excursion after the edge stays under 0.5 mV, 1% of the 50 mV kick, now reads zero, and a line that does not move at all is an error. After the change pgate reads 0 at ff_hot. On the extracted core at ss_hot pgate moved 0.7 mV, above that floor, and a 1 uV wiggle of its slope near 55 ns was taken as a first lobe that grew into the slow settle behind it, for a ratio of 1.47. Lobes that move the line by less than 1% of its excursion are now dropped before lobes are compared, and pgate reads 0 there. The pytest case test_biaskick_wiggle_before_a_ring fails without that rule.

## Bias ring hidden behind the kick's recovery

The ring figure took its lobe floor and its band from the steepest slope in the window, which is the fast recovery from the supply edge at the window's start. A slower ring behind it read low or not at all (a true ratio of 0.3 read 0 and 0.8 read 0.18), and every corner read exactly 0. The first lobe is now split off at the slope's first turn, and the later lobes are found with a band, a swing rule and a floor of their own. A line that moves more than the 0.5 mV floor without three lobes above that floor withholds the figure, because it cannot be told from a ring slower than the window. The pytest cases test_biaskick_ring_behind_a_fast_recovery read 0.3 and 0.8 within 0.02 behind a recovery twenty times steeper than the ring.

With the mended figure the biaskick bench withholds ring_ratio_max at every corner of row bias_ring on the extracted core, so the row is not met (`signoff sim signoff/saruwb.toml biaskick --corner tt,ss_cold,ff_cold`, design with the power-down drawn). Each line's excursion after the edge is given with the lobes of its slope.

| Corner | vb1 | vb1c | pgate | ngate |
|---|---|---|---|---|
| tt | 0.35 mV, under the floor | 2.66 mV, 2 lobes | 0.63 mV, 1 lobe | 2.59 mV, 1 lobe |
| ss_cold | 0.42 mV, under the floor | 2.70 mV, 2 lobes | 0.65 mV, 1 lobe | 2.79 mV, 1 lobe |
| ff_cold | 0.28 mV, under the floor | 2.68 mV, 2 lobes | 0.64 mV, 1 lobe | 2.31 mV, 1 lobe |

The same extracted decks run for 10 us instead of 1.05 us at ss_cold and ff_cold show that the loops do not ring. vb1c overshoots its final value by 3.0 mV (ss_cold) and 2.8 mV (ff_cold), vb1 by 0.44 and 0.30 mV, and both return with a time constant of 0.32 to 0.40 us, while pgate and ngate approach their final values from one side. No line crosses its final value by more than a few nanovolts afterwards. At the end of the 1.05 us window vb1c is still 0.26 mV (ss_cold) from its final value. The bias circuit was not changed. The row can be closed by a bench that shows such a line settled, for example a window of about 3 us in which a line without three lobes must end within a small fraction of the floor, or by a ring figure that does not need a third lobe.

The bench now runs 3.05 us after the edge. A line whose slope shows fewer than three qualifying lobes, and which then holds within the 0.5 mV floor over the second half of the window, reads the lobe floor of 0.1 as a bound: a ring of ratio 0.1 or more would have shown a qualifying third lobe. A line that still moves more than the floor over the second half withholds the figure as before. The pytest cases test_biaskick_bounds_a_ring_too_damped_to_compare, test_biaskick_bounds_a_settled_monotonic_line and test_biaskick_withholds_a_line_still_moving cover the three outcomes. On the extracted core (`signoff sim signoff/saruwb.toml biaskick --corner tt,ss_cold,ff_cold`, design with the power-down drawn) ring_ratio_max reads the bound 0.1 at all three corners and row bias_ring is met.

With the weak-inversion reference ngate falls back within about 150 ns of the kick, with a time constant near 15 ns and no overshoot. At ss_cold and ff_hot its slope then turned only with the trace's last printed digit, 10 pV, near 0.8 and 1.2 us, and those turns read as eight lobes with ratios of 1.31 and 1.37. A line that moves less than 1 uV after its slope's first turn now takes no later lobes, so it reads the bound of 0.1 when it holds within the floor. The pytest case test_biaskick_bounds_a_settled_line_with_rounding fails without that rule. On the extracted core ring_ratio_max reads 0.1 at all five locked corners (`signoff sim signoff/saruwb.toml biaskick --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`).

## Load resistor legs below the rules' least length

The search set the five Rd legs at l=0.43 um. Magic's rules count 0.08 um at each end of the resistor marker as contact and then require 0.35 um of body (P+ poly.1a), so the drawn legs failed DRC whatever the drawing. The legs are now l=0.51 um, the shortest that passes, and Rd rose to about 20 ohm (the kit model at tt, 0.51 um legs), which moved no row by more than 0.1 dB.

## Benches on the extracted core ran twenty times slower

Magic extracts every finger as its own transistor, so the core came out at about 580 transistors against about 100 instances in the schematic, most of them the 252 fingers of the bias pfet mirror. One main run took 23 minutes on the extracted core against 63 s on the schematic, and a detector run 4 to 11 minutes. Two changes brought that down. The main deck now lets the step grow to 50 ps with a relative tolerance of 1e-4, which reads the gain 0.08 dB below a run held at 5 ps on the schematic at tt and 0.12 dB below it on the extracted core, at a sixth of the time. The bias mirror units became single 16/2 um fingers and the detector's devices 20 um fingers, with the same W, L and unit counts, which moved the tt supply current by 0.01 mA.

## S22 thinned by the drawn output

On the schematic S22 was at most -12.1 dB (ff_cold), and on the first extracted core -10.54 dB, 0.5 dB inside its limit, because the drawn rfout carries about 90 fF of MIM bottom plates and wiring. M3 was narrowed from 50 to 45 um, which raises the follower's output resistance toward 50 ohm at the fast corners. On the schematic S22 at ff_cold went to -13.2 dB, at a cost of 0.35 dB of S21 and 0.02 dB of noise figure.

## S11 with slow transistors and low resistors at 85 C

The constant-gm bias draws 1/(mu R^2), so with slow transistors, low resistors and capacitors, 1.71 V and 85 C the supply current is 13.8 mA against 8.9 mA at tt. L1's series loss and M2's gate-source voltage then leave M1c about 0.1 V short of saturation, the cascode isolates d1 less, and S11 at the top of the band rises. On the schematic this crossing held S11 at -10.9 dB with K of 4.3, but on the extracted core it reads -5.54 dB with K of 1.94, so it stays listed in signoff/pending. Figures are from scratch schematic runs of the sparam deck at that crossing unless they say otherwise.

| Attempt | Change | S11 at the crossing | Cost |
|---|---|---|---|
| 1 | M1c widened from 120 to 180 um, then 240 um, for a lower saturation voltage | -5.9 dB, then -3.4 dB | S11 at the locked corners fell to -7.1 dB |
| 2 | M1c at 180 um and M2 at 250 um, for a lower gate-source voltage of M2 | +2.7 dB | the interstage detuned, S11 above 0 dB near 5 GHz |
| 3 | Search with M2 of at least 250 um and M1c of at least 150 um, with K and headroom held at the crossings | -7.5 dB | noise figure at ss_hot 5.73 dB, headroom at the crossing still -0.07 V |
| 4 | Search with K of at least 3 at the crossings (the stack in ip/) | -10.9 dB schematic, -5.54 dB extracted | none at the locked corners |
| 5 | Constant-gm resistor lengthened from 25.3 to 27, 28.5 and 30 um, to find the current the crossing takes (scratch edits of the extracted netlist) | -8.2, -10.6 and -9.9 dB at 12.5, 11.5 and 10.6 mA | noise figure at ff with high resistors at 85 C and 1.71 V 6.0 to 6.5 dB |
| 6 | Reference pair moved into weak inversion, units of 8/0.5 um, K of 4, start-up sense made a unit (scratch edits of the extracted netlist) | -10.87 dB, worst of the 36 crossings -7.63 dB | supply current under mismatch spread by 0.57 mA (sigma of 30 seeds at tt, schematic operating point), greatest 9.98 mA |
| 7 | The same pair with 16/1 um units, 16 um^2 as before, drawn | -10.85 dB extracted | idd_mismatch greatest 9.88 mA of 30 samples |
| 8 | Attempt 7 with eight wide units (K of 8), the design in ip/ | -10.85 dB extracted | stack headroom at ss_hot 0.063 V against 0.082 V |

The cause is the current's spread over the resistor corner, which no size in the stack removes. Attempt 5 shows that the crossing holds -7.5 dB up to about 12 mA. The reference now runs its pair in weak inversion, where the degenerated beta multiplier gives n kT ln(K) / (q R). That current follows the resistor corner as 1/R and the transistors' mobility hardly at all, while the strong-inversion pair gave 1/(mu R^2). The resistor is 16.27 um for 8.2 kohm and 78 mV at tt, and the units are 16/1 um (W/L of 16, 16 um^2 each), so the tt current is unchanged at 8.81 mA. Eight wide units instead of four raise the voltage across the resistor from 53 to 78 mV, so an offset of the pair moves the current a third less. Under mismatch the 30 samples of idd_mismatch reach 9.35 mA with eight units and 9.88 mA with four.

The figures below are from the extracted core, `signoff sim signoff/crossings.toml sparam noise --corner tt_typical_rc,tt_high_rc,tt_low_rc,ss_typical_rc,ss_high_rc,ss_low_rc,ff_typical_rc,ff_high_rc,ff_low_rc --at vdd=1.71,1.89 --at temp=-40,85 -j 3`, before and after the change.

| Crossing | Supply current | S11 | K |
|---|---|---|---|
| ss_low_rc, 85 C, 1.71 V, before | 13.55 mA | -5.90 dB | 2.44 |
| ss_low_rc, 85 C, 1.71 V, after | 11.42 mA | -10.85 dB | 6.40 |
| tt_low_rc, 85 C, 1.71 V, before | 13.11 mA | -7.31 dB | 5.28 |
| tt_low_rc, 85 C, 1.71 V, after | 11.23 mA | -10.41 dB | 7.89 |
| ss_low_rc, -40 C, 1.89 V, before | 9.72 mA | -7.64 dB | 1.15 |
| ss_low_rc, -40 C, 1.89 V, after | 9.16 mA | -7.63 dB | 1.61 |

S11 is now -7.63 dB or less at all 36 crossings, the worst being slow transistors with low resistors at -40 C and 1.89 V, and -7.76 dB or less at the 32 runs of the coil crossings (the same command with the eight coil corners). On the locked corners of signoff/saruwb.toml every row that passed before still passes (sparam, noise, startup, powerdown, biaskick, detload, main, detector and model at the five corners, and headroom in signoff/core.toml). The tt figures are unchanged to within 0.01 dB: S21 14.79 dB, S11 -8.55 dB, S22 -12.41 dB, K 8.74, noise figure 3.92 dB and 8.81 mA.

## Noise figure with fast transistors and high resistors at 85 C

With the constant-gm reference the noise figure at ff with high resistors and capacitors, 85 C and 1.71 V was 5.69 dB on the extracted core, and 5.49 dB at 1.89 V, because the reference gave only 7.37 mA there. The aim is 5.2 dB at every crossing. The weak-inversion reference of the previous entry raised the current to 8.17 mA and brought the noise figure to 5.41 dB at 1.71 V and 5.20 dB at 1.89 V, inside the 5.5 dB row but still short of the aim. The next worst crossing is ff with typical resistors at 85 C and 1.71 V, at 5.06 dB.

The fast corner costs gain as well as current. S21 there is 11.2 dB, the least of all crossings, and on the schematic operating point M1 carries 13.4 times the replica's current against 14.3 times at tt and 85 C, because at 1.71 V M1's drain sits at 0.29 V against the replica's 0.41 V. Attempt 4 below shows that about 8.9 mA would reach the aim, which is 9% more current at 85 C with the same current at tt. Figures are from the extracted core at ff_high_rc, 85 C and 1.71 V, with the reference of four wide units, unless they say otherwise.

| Attempt | Change | Noise figure | Cost |
|---|---|---|---|
| 1 | Weak-inversion reference, K of 8 (the design in ip/) | 5.41 dB, 5.20 dB at 1.89 V | none at the locked corners |
| 2 | Units of 40/1 um, deeper in weak inversion, K of 4 (scratch edits of the extracted netlist) | 5.37 dB with 8.28 mA, against 5.42 dB with 8.15 mA for 16/1 um units | fingers of 20 um, too tall for the reference row |
| 3 | Half of the resistor as res_xhigh_po_2p85 (4.25 um), whose model card gives its body a tc1 of -2.5e-3 per K, to raise the current when hot | 5.36 dB, with 8.33 mA | ngspice applies no temperature coefficient to that body, which a scratch deck reads as 3088, 3090 and 3084 ohm at -40, 27 and 85 C, so the current rose 2% instead of 10% |
| 4 | Every current 11% higher, resistor 11% shorter (units of 8/0.5 um) | 5.17 dB, with 8.97 mA | the tt current rises with it, and K at ss_low_rc, -40 C and 1.89 V falls to 0.985 |
| 5 | Replica cascode rep1c cut from four 5 um fingers to two, then one, nearer M1c's current density, so M1 keeps its share when its drain is low (scratch edits of the extracted netlist, K of 8) | 5.28 dB with 8.51 mA, then 5.11 dB with 9.07 mA | the tt current rises to 9.03 and 9.40 mA, and trimmed back to 8.81 mA it would leave about 8.3 and 8.5 mA here, while K at ss_low_rc, -40 C and 1.89 V falls to 1.35 and 1.02 |

The row is met at every crossing, and the aim is missed at these two. Closing it needs a reference whose current rises about 9% more from 27 to 85 C than n kT / (q R) with the kit's high-resistance poly, or a replica that holds M1 at its nominal share of the current when the stack is squeezed at 1.71 V.

## Start-up release cold at 1.89 V

At -40 C and 1.89 V the start-up gate (kick) ended at 0.53 to 0.73 V with tt, ss and ff transistors and typical or high resistors, against the bench's 0.3 V, so the startup bench withheld settle_us at those six crossings (extracted core, `signoff sim signoff/crossings.toml startup` at each). The pull-up (pfet 0.42/5 um, gate on asleep) draws more with the supply, and the sense (nfet 0.5/0.75 um on ngate) was matched to nothing in the reference, so cold, with high resistors, it sank no more than the pull-up gave. With kick high the start-up devices also kept adding to the reference. On the schematic at ff with high resistors and -40 C the supply current was 6.97 mA at 1.89 V against 5.06 mA at 1.71 V, with kick at 0.69 V.

The sense is now a copy of the reference unit (16/1 um on ngate), so it sinks the reference current at every corner, at least 6.8 uA, against at most 3.2 uA from the pull-up (ff, -40 C, 1.89 V), from schematic operating points at the crossings with high and low resistors. It releases once the reference passes the pull-up. On the extracted core kick ends at 7.7 to 22 mV at all 36 crossings and settle_us is -1.05 to -0.47 us (`signoff sim signoff/crossings.toml startup` with the nine process and resistor corners at both supply and temperature ends). The wake time of the powerdown bench is 0.44 to 0.64 us at the five locked corners against 0.41 to 0.62 us before, and pd_ua is at most 0.55 uA.

## Model read the schematic's gain 5% high outside the sign-off

The first runs of `python -m saruwb.model check` outside the sign-off gave M1 a gm of 62.8 mS at tt, against 66.3 mS in the model bench under `signoff sim`. The sign-off runs ngspice with `ngbehavior=hsa` from its own .spiceinit, and the kit's devices bias differently without it. The check command now writes a .spiceinit with the same settings into its run folder, and reads S21 of 16.84 dB at 4 GHz on the schematic at tt, as `signoff sim ... model --schematic` does.

## Model noise figure a dB low with a textbook channel noise

With the drain current noise taken as 4kT gamma gm and gamma of 2/3, the model's noise figure at 4 GHz at tt was 1.84 dB against 2.90 dB from .noise on the extracted core. A .noise run of M1 alone at its operating point gives 1.7e-21 A^2/Hz, 1.56 times 4kT gm, because the short channel and the kit's series and body resistances add noise. The model now takes each transistor's drain current noise from such a run at the corner (drain_noise.sp in the bench folder), and reads 2.85 dB against 2.90 dB at tt and within 0.07 dB at every corner.

## Model S21 about 0.4 dB above the transistors

The model reads S21 at 4 GHz 0.35 to 0.41 dB above the extracted circuit at every corner, and 0.57 dB above the schematic at tt. An AC run of M1 and M3 alone at their operating points (scratch decks, tt) shows why. Their transadmittance at 4 GHz is 2.3% (M1) and 4.2% (M3) below the operating point's gm, from the devices' series source and drain resistance, and M1 carries a transcapacitance of about 75 fF that the hybrid-pi leaves out. Dropping gmbs and Csb instead would raise the model's S21 by 0.52 to 0.67 dB more, to an error of up to 1.03 dB (ss_hot), so the body terms stay. The error holds row model_s21 with 0.59 dB to spare, and the model is left as the hybrid-pi.

## Production tones read through a drifting no-tone level

The first production deck raised TEST 50 ns into the run and applied the tones 400 ns later. atest overshoots after TEST rises and settles with a tail of about 350 ns, so at ss_high_rc the no-tone level was still falling by about 0.2 mV per 100 ns when the tones came, and the rise of the first tone read 0.6 mV low. The tones now start from an operating point with TEST high, and a bench of its own (bench/enable.sp) measures the settling after TEST rises, 1.29 to 1.50 us to within 0.1 mV.

## Detector constant not flat with output power

On the extracted core the detector's rise per milliwatt of output power was 910 mV/mW at -35 dBm and 958 mV/mW at -30 dBm at ss_high_rc, and 840 mV/mW at -30 dBm on a copy with 8.6 dB of gain, so a part's rise does not scale exactly with its output power. Scaling a good part's rise by its gain to 9 dB would set the lower limit about 10% too high. The production bench now steps the tone from -40 to -20 dBm and reads the rise of a 9 dB part at the output power such a part gives at the test tone (-21 dBm), between the two tones around it.

## Production bench's last tone still settling

At ss_low_rc and ff_low_rc the -20 dBm tone lifts atest by about 300 mV, and it was still more than 0.1 mV from its reading when the reading window began, so the post withheld every figure. A step now settles into 0.1 mV or a hundredth of the step, whichever is wider.

## Low-gain copy for the pass window

The pass window must be shown to fail a part of 8 dB at the corner where a 9 dB part gives the greatest rise, fs_low_rc. tests/faults/low_gain.patch makes that part by moving Lg2 up, which detunes the interstage. The gain at 4 GHz rises at first as Lg2 grows (the model gives 18.6 dB at 12 nH at tt) and then falls steeply, about 1.7 dB per nH near 18 nH, so the value was found by production-bench runs of copies (scratch folders, extracted core).

| Corner | Lg2 | Gain at -40 dBm | Gain at -30 dBm |
|---|---|---|---|
| ss_high_rc (first deck, two tones) | 18.2 nH | | 8.58 dB |
| ss_high_rc (first deck, two tones) | 19.0 nH | | 7.26 dB |
| ff_low_rc | 18.5 nH | 7.18 dB | |
| ff_low_rc | 19.2 nH | 6.04 dB | |
| ff_low_rc | 20.0 nH | 4.79 dB | |
| fs_low_rc | 17.8 nH | 6.74 dB | 6.21 dB |
| fs_low_rc | 17.0 nH | 8.15 dB | 7.54 dB |
| fs_low_rc | 16.5 nH | 9.07 dB | 8.41 dB |

The patch uses 16.7 nH, for about 8 dB at the test tone. The detuned copy compresses by about 0.6 dB between -40 and -30 dBm, more than the good parts, so its gain is given at the test tone, where the tester sees it.

## Detector rise not set by the output power alone

The pass-window rule reads the rise of a 9 dB part off a good part's tones at the output power that such a part gives (-21 dBm). At fs_low_rc the 8.06 dB copy rises 6.72 mV at -21.94 dBm out, while the good part gives 7.81 mV already at -23.52 dBm out at its -40 dBm tone, and the rule reads 9.32 mV at -21.94 dBm. rfout carries a clean 4 GHz tone in both (its second harmonic is 38 dB down), so the detector sees something besides rfout's power, possibly the LNA's inner nodes through the extracted coupling into the detector's bias, and the cause is not yet found. The error makes the lower limit high, which fails parts near 9 dB rather than passing parts below it, so the window was left as derived. A direct check would run a copy of exactly 9 dB at every corner.

## Wake from power-down slower than 1 us

The power-down switches hold pgate at vdd, ngate and kick at vss and every bias line at its off rail. On release the start-up pulls pgate down until ngate rises enough for the sense to drop kick. With the start-up of the landed design (1/1 nfet straight to vss, sense 4/0.5) the supply current was within 5% of its final value 0.84 us after en rose at tt and 1.06 us at ss_cold (schematic, `signoff sim signoff/saruwb.toml powerdown --schematic`). pgate was dragged 54 to 86 mV past its final value, and pgate carried the replicas' 17 pF of mirror gates, so the beta multiplier took about 0.4 us a time constant to recover. Attempts, each on the schematic at the corners named, wake time of the slowest corner:

| Attempt | Change | Result |
|---|---|---|
| 1 | A pfet copy of pgate against a weak nfet floor drops kick once the reference current passes a set level | With a 20 um floor the transient stopped with a time step too small at ss_cold and ss_hot; with an 8 um floor 1.02 us at ss_cold |
| 2 | Weaker start-up device, l of 2, 2.5 and 3 um | 0.96, 1.04 and 1.04 us: cold corners still overshoot, hot corners release early and creep up from below |
| 3 | Start-up sinks through a divider unit (12.8 kohm) and the sense waits for a quarter of the reference current | 0.88 us on the schematic, but 1.25 us at ss_cold on the extracted core, where routing adds to pgate |
| 4 | Sense and limit swept on the extracted core (sense 0.5/1.5 to 1/1, limit 12.8 to 19 kohm) | The worst corner of each setting read 1.05 to 1.25 us: a release early enough for the cold corners is too early for the hot ones |
| 5 | Replica sources on a gate of their own (pmirror), fed by two nfet units copied from ngate into two pfet diode units, with a second start-up device slewing pmirror through the same limit | 0.41 to 0.62 us on the extracted core at every corner |

The fifth attempt works because the beta multiplier is left with two mirror units and settles in about 0.1 us, while pmirror is a plain diode node with no loop, which recovers in about 0.1 us from any overshoot. The copies cost 0.8% of supply current at tt (8.81 against 8.88 mA), because the nfet copies run at a lower drain voltage than the reference diode.

## Crossings over both supply ends and both temperature ends

The crossings first ran each process and resistor corner at one supply and temperature only. signoff/crossings.toml now runs the RF rows at every process (tt, ss, ff) with each resistor and MIM corner (typical, high, low), at 1.71 and 1.89 V and at -40 and 85 C, 36 crossings, and at the eight coil crossings with the same four ends. The first run on the present circuit (`signoff run signoff/crossings.toml`, extracted core, design with the power-down and pmirror drawn) found three faults.

| Row | Worst crossing | Figure | Limit |
|---|---|---|---|
| S11 | ss, low resistors and MIM, 85 C, 1.71 V | -5.90 dB | at most -7 dB |
| Noise figure | ff, high resistors and MIM, 85 C, 1.71 V | 5.69 dB (5.49 dB at 1.89 V) | at most 5.5 dB |
| Bias settling | tt, ss and ff with typical and high resistors, -40 C, 1.89 V | no figure: the start-up gate ends at 0.53 to 0.73 V, against 0.3 V | at most 2 us |

The start-up fault was new: its pull-up (a 0.42/5 pfet) outruns the sense device (0.5/0.75 on ngate) when cold at the high supply, so the start-up never releases. No sign-off corner runs cold at 1.89 V except ff_cold, where the sense is stronger.

## Supply current spread on the extracted core

The supply current with TEST low follows the beta multiplier's reference current, which xcopy_n0/n1 and xcopy_p copy onto pmirror and the replica sources carry into the replicas of M1 and M4. With the replicas on pmirror (commit 298dd2d) the 30 fixed seeds of the sign-off spread it wider on the extracted core than on the schematic, and the mean plus three sigma (row idd_3sigma) came out above 10 mA on the extracted core. The runs were `signoff sim signoff/saruwb.toml startup --corner tt --samples 30 -j 3`, with and without `--schematic`.

| Netlist, 30 seeds at tt | Mean | Sigma | Least | Greatest | Mean + 3 sigma |
|---|---|---|---|---|---|
| Extracted, before | 8.775 mA | 0.412 mA | 7.392 mA | 9.336 mA | 10.011 mA (missed) |
| Schematic, before | 8.817 mA | 0.340 mA | 8.212 mA | 9.483 mA | 9.837 mA |
| Extracted, after the change below | 8.864 mA | 0.317 mA | 8.394 mA | 9.498 mA | 9.814 mA |
| Schematic, after the change below | 8.844 mA | 0.251 mA | 8.403 mA | 9.317 mA | 9.598 mA |

### Thirty seeds against a thousand

Thirty samples give sigma to about 13% (one standard error), and the two netlists draw different numbers from the same seed, because the extracted netlist has one instance a finger and so a different list of devices. A scratch copy of each startup run's deck (run.sp and cells.spice of the run folder) with the supply ramp replaced by a DC source and `op` in place of the transient gives the same supply current as the startup bench, sample for sample, and was run over seeds 1 to 1000 (the sign-off's sample k is seed k).

| Netlist, seeds 1 to 1000 at tt | Mean | Sigma |
|---|---|---|
| Extracted, before | 8.801 mA | 0.420 mA |
| Schematic, before | 8.807 mA | 0.386 mA |
| Extracted, after | 8.837 mA | 0.304 mA |
| Schematic, after | 8.830 mA | 0.270 mA |

Before the change, the sigma of consecutive blocks of 30 seeds on the schematic ranged from 0.28 to 0.50 mA, and seeds 1 to 30 gave one of the lowest. Most of the gap between the two 30-seed figures is therefore the sampling of 30 seeds, and the rest, 9% before and 12% after the change, is the extracted core's own wider spread, explained next.

### One instance a finger

The bias block's devices in the extracted netlist match the schematic in W, L and number of fingers, with no extra device, and differ only in the drain and source areas that neighbouring fingers share, which do not move the DC current. Magic extracts every finger as an instance of its own, and the kit draws mismatch for each instance. For sky130_fd_pr__pfet_01v8 the threshold mismatch goes as 1/sqrt(W L), so many fingers average to the same spread as one instance of their total width. For sky130_fd_pr__nfet_01v8 the same term is multiplied by (0.965 + 0.245/W)(0.999 + 0.056/(W L)), where W is the instance's width. That is the whole width for a schematic instance with nf, but the finger's width on the extracted core, so narrow nfet fingers spread more there.

bench/mirror_mismatch.sp holds both forms at the schematic's operating point: the replica source (39 fingers of 16/2) on its pfet diode (2 fingers), and M1 (75 fingers of 5/0.15) against its replica (4 fingers), once with one instance a finger and once with one instance each. `make mirror-mismatch SEEDS=1000` runs it once a seed and prints the spread (model: the kit's tt_mm library).

| Bench figure, 1000 seeds | As drawn, one instance a finger | One instance each |
|---|---|---|
| Replica source current (365 uA), sigma | 0.752% | 0.730% |
| M1 over its replica (17.1), sigma | 3.47% | 3.11% |

The pfet mirror spreads the same in both forms, within the 2.2% standard error of each figure, while M1's replica spreads 12% wider as drawn. The extracted core is the more faithful of the two, because the kit's narrow-width term describes the fingers as drawn, so the schematic understates the spread.

### Which device sets the spread

Each device's share was found on the schematic over seeds 1 to 300 with the device's mismatch multiplied by zero (a scratch copy of the kit's nfet, pfet and high-resistance poly models). Every other device keeps its random draw, so the change in supply current is that device's part, sample by sample.

| Device switched off | Sigma of its part of the supply current |
|---|---|
| xcore_p_diode and xcore_p_out (pfet mirror of the beta multiplier) | 0.345 mA |
| xcore_n_diode | 0.130 mA |
| xrep1 (M1's replica) | 0.126 mA |
| xcore_res | 0.086 mA |
| xrep4 (M4's replica) | 0.064 mA |
| xcopy_p | 0.053 mA |
| xcore_n_wide0 to 3 | 0.046 mA |
| xcopy_n0 and xcopy_n1 | 0.031 mA |
| M1 | 0.029 mA |
| xrep1_source, xrep4_source, M4, every other device | under 0.02 mA each |

The beta multiplier's pfet pair carried 73% of the variance. Its ratio sets the reference current, and each percent of ratio error moved the supply current by about 2.7%. With one 16/2 unit a side the pair had a threshold mismatch of 1.46 mV at a gm/Id of 9.9 /V, a ratio error of 1.4% (one sigma). The supply current followed pgate with a correlation of -0.88 on the extracted core.

### Change

| Attempt | Change | Result |
|---|---|---|
| 1 | Pair sizes in scratch copies of the schematic, seeds 1 to 300 | four 16/2 units a side: sigma 0.349 mA; 32/4 (two 16/4 fingers): 0.286 mA at a mean of 8.82 mA; 48/6: 0.250 mA, mean 8.74 mA; 64/8: 0.235 mA, mean 8.70 mA; 16/8: 0.235 mA, mean 8.58 mA; 32/4 with xcopy_p and xcopy_n doubled: 0.282 mA |
| 2 | 32/4 a side, drawn ABBA as a device of the pfet rows, the rows rebalanced | the layout script found crossing stubs for most orders, and the best order widened the bias block by 4.6 um, into the MIM of Cbyp (DRC capm.11, met3.3d and capm.2b_a, and LVS shorted vdd to vss) |
| 3 | 32/4 a side, drawn ABBA in a cell of its own over the divider, its stubs dropped to the lower channel | DRC and LVS pass, and the bias block is 1 um narrower, because ngate no longer joins the two channels |

Attempt 3 is the design. xcore_p_diode and xcore_p_out are w=32 l=4 nf=2 each, at the former W/L and four times the area, so pgate and the supply current stay where they were (8.83 mA at tt on the extracted core, 8.81 mA before). The diode's fingers are the outer two (layout cell bias_core_p). The 30 fixed seeds now give 9.814 mA for the mean plus three sigma on the extracted core, and row idd_3sigma is met with 0.19 mA to spare. Over 1000 seeds the figure is 9.75 mA.

With the change, `signoff sim signoff/saruwb.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on the extracted core meets every row of startup, powerdown (wake 0.39 to 0.60 us), sparam, noise, detector, detload and main, biaskick meets bias_ring at its three corners, and headroom (signoff/core.toml) reads at least 0.080 V. The mismatch rows at tt with 30 seeds are met: S21 at least 14.41 dB, S11 at most -8.48 dB, noise figure at most 4.02 dB. The stretch rows flatness and iip3 are missed as before. `signoff run signoff/core.toml --only drc,lvs` passes.

The same switch-off runs on the changed schematic (seeds 1 to 300, sigma 0.286 mA) give the pfet pair 0.174 mA, xcore_n_diode 0.130 mA, xrep1 0.126 mA, xcore_res 0.086 mA, xrep4 0.064 mA and xcopy_p 0.054 mA. The pair is still the largest part, but a larger one (48/6 a side, 0.250 mA on the schematic) needs a cell about 41 um wide, which the space over the divider does not hold without moving the resistor heads' stubs. M1's replica cannot grow without drawing more current, and the reference nfets and resistor were left as they are. The extracted core still spreads about 12% wider than the schematic, because of its nfet fingers.

The change was made on the constant-gm reference and then joined with the weak-inversion reference of the entry on S11 with slow transistors and low resistors. On the joined design the 30 fixed seeds at tt give 7.99 to 9.36 mA on the extracted core, and the mean plus three sigma is 9.78 mA, so row idd_3sigma is met with 0.22 mA to spare (`signoff sim signoff/saruwb.toml startup --corner tt --samples 30`).

## Detector bench too slow for CI on a slower machine

On a slower machine of this kind one detector run on the extracted core took 1,262 s on average and the bench held 89% of the sign-off's run time, so CI came within 21 minutes of its 120-minute cut. The bench held six levels of 160 ns at a 10 ps step and a relative tolerance of 1e-4, 1 us in all. The attempts below were made with plain ngspice on a copy of the configured deck of `signoff sim signoff/saruwb.toml detector --corner tt` (extracted core), five to nine runs at once on 8 cores. The figures of each attempt are the five slope steps, compared with the tight reference described further down.

| Attempt | Run time | Result |
|---|---|---|
| KLU matrix solver | 302 s against 348 s | slopes within 0.02 mV/dB of the present bench, so it stays |
| Maximum step 20 or 40 ps | 320 and 325 s | no faster: the truncation-error control held the step near 9 ps, and the levels moved up to 1.4 mV |
| trtol 20, 50 and 100 | 239, 155 and 104 s | the levels moved 1 to 6 mV |
| Gear integration | 456 s | the levels fell up to 4 mV |
| Device bypass | 302 s | the top level rose 3 mV |
| reltol 1e-3 | 214 s | the step stayed at 10 ps with no rejected step, and the levels moved up to 1.7 mV |

Every change of the numerics moved the levels by millivolts, so the present bench could not be its own reference. Two causes were found. A step that the truncation-error control adapts to the tone's phase biases the average of the detector's current: the first slope read 8.17 mV/dB at 1e-4 and 10 ps, 8.07 at 1e-5 and 5 ps, and 7.10 at 1e-5 and 2.5 ps. With the step held fixed (trtol 1000) the levels converge as the step shrinks: the first level's rise was 30.22, 30.70, 30.91 and 30.97 mV at 20, 10, 5 and 2.5 ps, at reltol 1e-6. A loose tolerance at a small fixed step lets the detector's gate, on its 21 kohm bias resistor, drift: at 2.5 ps over 1 us, reltol 1e-5 lifted the gate 1.2 mV and the first level 4 mV, while 1e-6 and 1e-7 gave the same levels to 1 uV. At 10 ps the levels are the same at 1e-3 and 1e-6, and a fixed step costs the same at any tolerance. The sign-off bench therefore runs a fixed 10 ps step at 1e-5, and the reference (bench/reference/detector_tight.sp) the present bench's timing at a fixed 2.5 ps step and 1e-6.

The dwell was set by atest's settling, a time constant near 17 ns: the 1.55 kohm of load, filter and gates with the tester's 10 pF. The detector's mirror gain was raised from 6 to 18 into a third of the load (400 ohm, res_high_po_2p85 at 2.26 um) and the filter resistor shortened to 0.51 um (about 200 ohm), so the product of gain and load, the no-tone level and the slope stay where they were. On the extracted core the time constant is now 8.8 to 10.1 ns at tt and 12.4 ns at ss_hot. Trials on copies of the extracted netlist gave 9.5 ns with a gain of 12 and 8.3 to 9 ns with 18. Lowering the gate's bias resistor to 2, 5 or 10 kohm changed the time constant little and, at 2 kohm, lowered the first rise by 2%, because the tone then reaches the replica, so it stays at 21 kohm. A gain of 12 was drawn too, and the layout script then shorted awake to vdd, so the gain of 18 was kept.

Each level is now held 40 ns, and the post extrapolates it from the means of three 6 ns windows at the end of the dwell, as one exponential (`--extrapolate`). A level whose moves do not shrink by a ratio of 0.7 or less from one window to the next is an error, and one that moves less than 1 uV is taken as it stands. With a 50 ns dwell and a 2.5 ps step the extrapolated slopes agreed with the tight reference within 0.02 mV/dB, and the plain mean of the last 10 ns read the first slope 0.15 mV/dB high.

The top two levels clip the buffer at tt: at -22 and -20 dBm rfout carries 109 and 114 mV at 4 GHz, 32 and 52 mV at 8 GHz and 17 and 31 mV at 12 GHz. A 10 ps step reads the third harmonic about 13% low, so the top slope reads low against the reference by 1.17 mV/dB at 10 ps, 0.64 at 7.5 ps and 0.26 at 5 ps, as the square of the step, and the slope below it by about 0.23 mV/dB at 10 ps. Letting the truncation-error control refine the step there (reltol 1e-5, trtol 30 to 300, or reltol 1e-6) cost 90 to 540 s a run. The least slope is the first step at every locked corner, at every crossing of the detector and at every mismatch sample, where the 10 ps bench reads within 0.1 mV/dB of the reference, so the bench keeps 10 ps. doc/detector_reference.md gives every step. In its runs the least slopes agree with the tight reference within 0.082 mV/dB at tt, ss_hot, mismatch sample 17 and fast transistors with low resistors at 85 C and 1.71 V, the top two steps at tt and sample 17 differ by 0.23 and 1.1 to 1.2 mV/dB, and the bench ran 5.4 times faster than the bench of commit 4d0e0e3 beside it (73 s against 397 s at tt). Those runs were made in stages: the side-by-side pairs again on commit 9cfa5d8 after the main and two-tone decks changed, and the tight run at tt without samples, which a run with samples leaves out, on its own before the reader was mended to run it.

The wider detector moved rfout's pin 19 um to the right, and S22 at tt fell from -12.41 to -12.25 dB (ff_cold from -11.09 to -11.00 dB) through about 4 fF of strap and detector coupling. rfout now runs to the edge on a 3 um strap instead of 10 um, which gives -12.30 and -11.03 dB. The least S22 margin at the crossings went from 1.09 to 1.03 dB (ff, low resistors and MIM, -40 C, 1.89 V, CI run of commit 7fd6768).

The other transients got the same treatment. main runs with KLU and lets the step grow to 400 ps before the kick, and reads the tone over 100 periods: gain 14.9816 dB against 14.9866 dB at tt in a scratch run, in about 40% of the time (500 ps raised the ring-down ratio from 3e-5 to 0.01, so it was not kept, and trtol 20 moved the gain 0.18 dB). biaskick runs with KLU at a 200 ps maximum step instead of 50 ps, 27 s against 123 s, with every line's lobes as before. iip3 runs with KLU at a 5 ps step instead of 2 ps and reads the tones from 30 to 50 ns instead of 50 to 70 ns: -15.675 dBm against -15.658 dBm at tt. Beside the benches of commit 4d0e0e3 at tt and ss_cold (doc/detector_reference.md) main runs 2.9 to 3.1 times faster, biaskick 3.8 to 4.0 and iip3 2.5 to 2.7, with gain_db within 0.001 dB, ring_ratio_max at its bound of 0.1 in both, and iip3_dbm within 0.02 dB.

## Gain peaked outside the band, and the noise figure at the hot fast crossing

The signed-off circuit peaked S21 at 27.6 dB at 6.5 GHz and 20.2 dB at 2.45 GHz at tt, with the band in a valley at 14.8 dB, and with every coil at a Q of 16 K fell to -2.0 at 6.4 GHz at tt. Read stage by stage with an AC run of the configured sparam deck at tt, the input's gate voltage fell 3.8 dB from 3 to 5 GHz, M2 into Rd and Ld rose 4.2 dB, and M1 with the interstage held a 5.8 dB valley between a pole near 2.7 GHz (L1 with the capacitance at d1) and one near 6.5 GHz (the branch of Cs1 and Lg2 above its series resonance, which sat at 4.5 GHz). Both poles were held up by M2's bypassed source. Its gate resistance, -gm2/(w^2 Cgs2 Cbyp), is about -100 ohm at 2.7 GHz in series with a branch reactance near 210 ohm, about -550 ohm across d1 against the 860 ohm of L1's own loss. The noise figure had 0.09 dB of margin at ff with high resistors and MIM, 85 C and 1.71 V, where M1 gave 53% of the output noise at 5 GHz, M1c 16%, M2 and the buffer 16% and Lg1's loss 8%.

Every attempt below was a scratch run of the configured sparam and noise decks of `signoff sim` on the extracted core, with the coils, capacitors and resistors changed in the copies, at seven cases (the five sign-off corners, ff_high_rc at 85 C and 1.71 V, and ss_low_rc at -40 C and 1.89 V) and then at all 68 crossings.

Noise figure, in the order tried:

| Attempt | Noise figure at ff_high_rc, 85 C, 1.71 V | Other figures |
|---|---|---|
| Lg1 at 2.3 nH instead of 2.63 nH | 4.99 dB | S11 -6.64 dB at ss_low_rc, -40 C, 1.89 V |
| Cex halved | 4.96 dB | S11 -7.05 dB there |
| Cex taken off, Lg1 3.0 nH, Ls1 0.6 nH, the other coils as they were | 4.93 dB | S11 -7.97 dB there, and S21 1.1 dB higher at ff_high_rc |
| Cin doubled to 6 pF, without Cex and with 250 ohm across L1 | 4.99 dB | S11 -7.86 dB at the seven cases, but about 40 fF more bottom plate on g1 gives -7.52 dB, and both ways of drawing it (square and wide units) moved the bias taps into a short |

Cex (105 fF across M1's gate and source) had been kept for a broad match, but it cost 0.9 dB of noise figure at 5 GHz at the hot crossings, so it was taken off and Lg1 and Ls1 retuned. Cin stays at 3 pF.

Flatness and the gain outside the band, in the order tried:

| Attempt | Flatness, worst of the seven cases | Why it was not kept |
|---|---|---|
| Cbyp raised by 10 to 100 pF, a 10 to 45 ohm resistor in series with Lg2, 50 to 200 fF across M2's gate, L1 and Lg2 from 4.0 to 5.3 nH | 5.6 to 12 dB | The low pole stays; Cbyp raised by 30 pF alone brings K at Q 16 to 1.71 with no noise, and the series resistor and Cbyp together meet both out-of-band rows |
| 300 ohm across L1, Cex kept | 1.78 dB at tt, 2.5 dB at the seven cases | The noise figure at ff_high_rc, 85 C, 1.71 V rose to 5.82 dB, and S11 to -7.23 dB |
| 250 ohm across L1, Cex off, Ld 1.6 nH | 3.1 dB | S11 -7.52 dB after Lg1 and Ls1 were tuned for the least worst S11, below the margin of 0.63 dB the circuit had |
| Searches by differential evolution over the coils, Cs1, Cbyp, the damping resistor, Ld and a reduced Cex, then Lg1 and Ls1 tuned for the least worst S11 | 2.7 to 7 dB | S11 and flatness trade through the damping resistor: 250 ohm gives 3.1 dB and S11 -7.52 dB, 485 ohm gives 4.5 dB and -7.67 dB |

The circuit kept takes Cex off, puts 470 ohm (res_high_po_2p85, 2.87 um) across L1 in the core, and retunes the coils: Lg1 3.175 nH, Ls1 0.725 nH, L1 5.25 nH, Lg2 5.24 nH and Ld 1.75 nH. L1 and Lg2 stay at or under 5.25 nH, so each self-resonates at 7.66 GHz or more with its value 5% high and its port capacitance 20% high (L1 of 6.33 nH self-resonated at 6.34 GHz there). The resistor makes the interstage resistive: the gate loop's least series resistance at the low resistor and MIM crossings is 72.8 ohm with the coils at a Q of 16, where it was -15.8 ohm. S11 and the noise figure are held first, so flatness stays a stretch row, missed at 2.7 to 4.3 dB, and its attempts are those above. A smaller resistor flattens the band further but costs S11 at 3 GHz through the cascode and noise at 5 GHz.

The gain at 4 GHz rose, because the input without Cex passes more voltage to M1's gate and Ld of 1.75 nH holds the top of the band: main_gain at tt went from 14.98 to 18.14 dB and the band's least S21 at the crossings from 11.21 to 13.90 dB. A smaller Ld sheds it, but Ld of 1.27 nH gave 5.42 dB of noise figure at ff_high_rc, 85 C, 1.71 V and 11.0 dB of least S21 there, so the gain was kept. IIP3 at tt fell from -15.7 to -17.0 dBm, and the detector's least slope rose.

With the coils at a Q of 16, S21 at 5.8 GHz stands 0.50 dB above the band's greatest at ss_low_rc, 85 C and 1.71 V, so row s21_above_band_coil_q16 is open in signoff/pending. The searches above read S21 above the band at a Q of 16 at tt only. At this crossing, in scratch runs of the configured deck with the coils at a Q of 16 (worst of ss_low_rc at 85 C and 1.71 V, 85 C and 1.89 V, and -40 C and 1.71 V), with S11 read at the three crossings where it is worst:

| Attempt | S21 above the band less the band's greatest, Q of 16 | Worst S11 at a Q of 8 |
|---|---|---|
| As built | +0.51 dB | -7.634 dB |
| Cs1 1.25 times larger | +0.36 dB | -7.469 dB |
| Cs1 1.5 times larger | +0.27 dB | -7.356 dB |
| 410 ohm across L1 | +0.01 dB | -7.588 dB |
| Lg2 at 5.0 nH | +1.25 dB | -7.688 dB |

Each change that lowers the skirt costs S11 margin, which the circuit holds at 0.634 dB against the 0.633 dB it had, so the row stays open. At the stated Q of 8 the least margin of row s21_above_band is 0.09 dB (ss_low_rc, 85 C, 1.89 V).

## Pass window on the damped interstage

With 3 dB more gain at 4 GHz the production bench's lowest tone, -40 dBm, already put out -20.5 dBm at tt_low_rc, above the -21 dBm at which the rule reads a 9 dB part's rise, and its post stopped with an error there. The bench now starts at -45 dBm, six tones of 200 ns. The low-gain copy of tests/faults/low_gain.patch, with Lg2 at 16.7 nH, then read 9.52 dB of gain at -30 dBm at ss_high_rc and passed the window, because the damping across L1 makes the gain less sensitive to Lg2. With Lg2 at 17.9 nH it reads 8.02 dB and fails, as it must (`python -m saruwb.passwindow build/passwindow --run low-gain`).

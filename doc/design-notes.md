# HAWCS design notes: failures met, their cause and fix

Each entry: what failed, the cause, the fix, and where the fix lives. Figures are from schematic
simulations (ngspice 45, sky130A combined models) unless marked otherwise.

## Charge amplifier (hawcs_csa)
- **Fold sink noisier than the input device.** A plain NMOS sink (W=9 L=10, 4.4 uA) gave 52% of the
  output noise power at tt (ENC 270 e- at tau 0.7 us); the kit's NMOS channel noise at this bias is
  about 4.5 times 4kT gm, far above the textbook 2/3, and even an L=20 sink (0.9 pA/rtHz) was noisier than
  the input (0.8 pA/rtHz). Fix: a resistor-degenerated sink (0.26 V over 39.5 kOhm, 4kT/R well under the
  input's noise) fed by a degenerated 1:13 mirror whose gate is RC-filtered (2 MOhm, 10 pF): unfiltered,
  the mirror multiplies its diode's noise by its ratio. ENC at tt went from 270 to 182 e- (same tau).
- **A2 unstable.** The shaper amplifier had no compensation: loop crossover near 20 MHz with -190 deg.
  Fix: 0.2 pF from A2's high-impedance node to VDD (phase margin above 80 deg in the prototype).
- **Follower pole at the loop crossover.** A 1 uA follower (12 uS) driving the 2 pF of Cpz put a pole near
  0.8 MHz, under the CSA loop's crossover. Fix: a wide lvt follower at 4 uA.
- **Headroom over the lvt spread.** The lvt input's Vsg spans 0.19 V (ff_hot) to 0.55 V (ss_cold), and
  every level of the CSA hangs from IN: with a cascoded PMOS load the fold output had 80 mV at ff_hot and
  the NMOS cascode 78 mV at ss_cold. Fix: a single long PMOS load (160 MOhm, still 80 dB) and a wider
  follower, which leave 0.15 V or more at both ends.
- **A loop through the bias lines.** CSAO coupled into VBP through the follower bias's Cgd, and VBP moved
  the load current: a resonance in the forward gain at ff_hot near 70 kHz. Fix: local MOS decoupling of
  VBP and VCP inside the cell.
- **Compensation.** 30 fF left 54.8 deg at tt once the input width fell to its noise optimum (100 um,
  less input capacitance, faster loop); 50 fF gave 64.7 deg at tt in the small-signal loop, but a real
  power-up at ff_hot oscillated, and so did 30 fF. Fix: 0.1 pF (73.8 deg at tt and at ff_hot, 75.5 deg at
  ss_cold, bench csa_loop).
- **Input width from a bench that read one spectrum.** The first noise_opt bench read the first run's
  spectrum at every point of its sweeps (`setplot noise1`), so only the gain moved ENC, and the width
  sweep put the minimum at 100 um. Read correctly (`setplot previous`), ENC still fell at 140 um, the end
  of that sweep (width ratio 1.029 at tt, over the 1.02 limit; signoff sim noise_opt, tt, 2026-12-23). A
  wider sweep of the same deck at tt (schematic, 2026-12-23) gave 168.1 e- at 100 um, 162.5 at 160,
  167.2 at 220, 174.1 at 280 and 194.6 at 400: below 160 um the 1/f term, which falls with gate area,
  leads; above it, the white term, which grows with Cgs. Fix: W = 160 um (25 fingers of 6.4 um, L = 1 um,
  6.25 uA), and the bench sweeps 96 to 224 um around it.
- **Follower bias through the shared VBP.** CSAO coupled into VBP through the follower sink's Cgd, and
  VBP moved the load M5: a loop that oscillated at ff_hot. Fix: the follower sink's gate is a filtered
  copy of VBP (500 kOhm and about 1.9 pF, 2 us), cut off from VBP at the loop's frequencies.

## Reset, pole-zero pair and VGF loop (hawcs_rpz)
- **Sub-nA mirrors killed by leakage at 70 C.** An lvt PMOS of W=1 L=2 leaks 0.46 nA at ff_hot with
  Vsg = 0, more than the 0.1 nA signal. Fix: L=20 everywhere in the slow loops, regular-Vt loads where the
  common mode allows (the holder), 1 to 2 nA tails.
- **Floor clamp the solver could not find.** A current-comparison node (replica against a 0.1 nA sink)
  left a teraohm node between two current sources: no operating point at ss_cold. Fix: fixed-bias floor
  copies of Mf and Mpz on a replica gate VFL, in parallel with them; the loop still sets the total Vsd.
- **Power-up latch.** VGF rides VDD through its capacitor, so it starts at VDD with Mf off: the amplifier
  latched with CSAO at its bottom, and the nA OTA needed seconds to pull VGF down. A first clamp (an NMOS
  from VGF to CSAO, gate on SHI) conducted in operation, because VGF, not CSAO, is its source there.
  Fix: a diode-connected lvt PMOS from VGF down to CSAO, off in operation (VGF sits 0.2 to 0.5 V under
  CSAO), holding VGF within one threshold of CSAO after power-up so that Mf conducts.
- **Loop sensing SHI.** The OTA first compared SHI (held at IN by A2) with CSAO; during power-up A2 is
  saturated while the holder recovers, SHI moves, and at ff_hot the VGF loop and the holder relaxed
  against each other. Fix: a replica of IN (two input-device fingers at the input's density, as a diode),
  as the architecture asks.
- **Model trap.** nfet_01v8 with W=0.42 L=20 stops ngspice at its first time point at the ss process
  corner (both temperatures); W=0.5 is used instead.

## Shaper and baseline holder (hawcs_shaper)
- **Replica input at the wrong density.** A2's input first used 5 fingers of its own width; as the CSA's
  width changed in the noise sweep, SHI - IN moved from -2 to +10 mV and Mf's noise with it. Fix: A2 takes
  4 of the CSA input's 25 fingers, same geometry, and its sink is set for the same current density.
- **Holder latching off (second review, case 1).** A holder that only integrates while SHO is under its
  gate stops for good once a leakage rise or a power-up puts SHO above the gate. Fix: a stuck timer
  (0.2 pF charged while the gate is high, emptied when it falls) that re-enables the integrator after
  tens of us above the gate, longer than any pulse; the integrator then slews at its own limited rate.
- **Holder time constant.** The plan asks for 10 ms or more. With the holder's output transconductance
  and Rsh, 10 ms needs about 0.5 nS of integrator gm into 20 pF, i.e. tens of pA, which the leakage of
  the devices at 70 C swamps. The first cut runs 1 to 2 nA tails into 10 pF (1 to 2 ms); because the
  integrator is gated off during pulses, the baseline shift under a pulse rate does not depend on it.
- **Holder start-up is slow at ff_hot.** From zero holder current (its gate at VDD) the integrator first
  slews the gate down by about 1 V at its own 1 to 2 nA into 10 pF, then SHO falls at about 10 mV/ms:
  68 ms at ff_hot, 39 ms at tt, 11 ms at ss_cold. The first holder_start bench stopped at 60 ms and
  missed at ff_hot; it runs 120 ms now against a 100 ms row. A faster slew when stuck would shorten the
  channel's settling after power-up; not done in the first cut.
- **Stdcell instance names.** Kit inverters named GI1 were read by ngspice as controlled sources; every
  kit-cell instance now starts with X.

## Test charge (hawcs_inj)
- **Ctest taken as its area term alone.** The benches set VCAL for 8.2 fF, but the kit's MIM model adds a
  perimeter term and shrinks each side by its etch bias: 9.25 fF at tt (an ngspice .ac of the cell). Every
  search then aimed at about 1700 e- instead of 1500 (trim bench, tt, nominal sample: code 14, whose 50%
  point is 1672 e-). Fix: 9.25 fF in the benches and in the datasheet's VCAL formula. The model also gives
  the 2 x 2 um capacitor a mismatch of 1.4% (21 e- at 1500 e-), which enters the trimmed dispersion.

## Bias (hawcs_bias), discriminator (hawcs_disc), threshold DAC (hawcs_tdac)
(first cuts by block; the failures met while sizing them)
- Bias: half-size mirror devices put the unit currents 10 to 40% off (narrow-width effects): the output
  diodes are the unit devices themselves. A plain UT ln K core moved VBL by 15% over temperature: the core
  uses the threshold difference of two device types. VBL's 1 MOhm path carried the core's ripple: VBL's
  sink is driven from the filtered VBN.
- Bias output filters: gate-biased pseudo-resistors of 22 GOhm (250 GOhm at ss_cold) into 5 pF, with a
  power-up bypass timer, made a 0.1 to 1.5 s time constant and left the channel's operating point
  unreachable (a transient operating point never closed the bypass). The noise they bought is not needed:
  the CSA filters its own noise-critical sink gate, and 20 nV/rtHz on VBP adds under 1% to the input noise
  through the 0.25 uA load. Fix: a 200 kOhm res_high_po into the same capacitors (0.5 to 1 us); the timer
  and bypass switches were removed.
- Discriminator: a plain input pair loaded SHO with 30 fF (bootstrapped lvt followers now: 10 fF); diode
  loads gave 2 mV offset sigma (resistive loads, gain 12); latch hysteresis needed 200 fC to flip (current
  steering ratioed to the tail); a 5-transistor OTA output left the kit inverter drawing 5 to 17 uA
  (symmetric OTA, rail to rail); kickback of 1.5 mV on SHO from a sink on VBN going into triode (no
  switching device on the shared bias lines); supply ripple moved SHO - VTHL by 3.8 mV (tail and cascode
  gate capacitors to VDD: 0.9 mV).
- Threshold DAC: buffer noise as kT/C with 0.8 pF (186 uV; about 30 pF of lvt MOS capacitance now);
  VBL moved on VDD edges through the pair's gate-to-bulk capacitance (pair in a deep n-well, body on its
  source); code changes disturbed the buffer by 13 mV (a quarter-scale replica RC on the dump path);
  the ITHR mirror's 1/f noise (degenerated 1:2 mirror).

- **Trim range used off-centre.** At ITHR 200 nA the codes that the search found over 30 mismatch
  samples ran from 2 to 14, mean 9.6 (signoff sim trim, tt, 30 samples, 2026-12-23, with the earlier
  100 um input): the 50% point at code 16 averaged 1796 e-, about 290 e- above VTHL - VBL, because SHO's
  baseline sits 4.4 mV under VBL and the discriminator needs overdrive. A sample 3 sigma high (151 e-
  sigma before trim) would have needed code 1. Fix: ITHR nominal 100 nA (VTHL - VBL 27.7 mV at code 16,
  bench op, tt), which moves the mean code to the middle of the range.

## Benches and tools
- **Supply ripple that moved the supply's mean.** A square from VDD to VDD + 20 mV raised the mean by
  10 mV; the strip's bias return, held at DC through 10 kOhm, then charged the 1.3 pF strip at about
  0.13 nA for 100 us, which the chain integrates: 1430 e- at tt. The requirement is a ripple, so the bench
  now centres it on the nominal supply (82 to 106 e- at tt).
- **Operating point.** Teraohm nodes (VGF, VH, sub-nA dividers) stop Newton: a 1e15 Ohm shunt on every node
  ([spice] options in the configuration).
- **Operating point at ff_hot: the discriminator's latch.** With the discriminator on SHO, Newton, gmin
  stepping and source stepping all failed at ff_hot, and the 50 ms transient fallback (optran) stalled for
  over 10 minutes. Without the hysteresis feedback (a test copy) the same solve passed at once: the
  stepping cannot pass the latch's fold. A real power-up from 0 V (a plain transient, 110 ms) settles at
  ff_hot with HIT low, and a lower gmin only moved the failure to other benches. Fix in the benches, not
  the circuit: transient decks hold HIT at its idle state (0) with `.ic` during the operating point and
  release it at t = 0; small-signal decks (op, noise, loops, leakage, startup), where the discriminator is
  only SHO's load, hold HIT with a 0 V source, and bench op checks that the source carries under 100 nA
  (the discriminator agrees with the held state). The optran fallback is gone: a failed solve fails.
- **wrdata of a few values after a transient** writes them against the whole time axis (236786 rows for
  14 bits): the values go into a plot of their own first (`setplot new`). `e` is a constant in ngspice:
  `let e = ...` wrote one row; the benches use `err`.
- **A lost count at ss_cold: X from the logic's input bridges.** The function bench counted 63 of 64 at
  ss_cold (sign-off run in CI, and signoff sim function ss_cold of 2026-12-23), while all 64 HIT pulses
  were clean (1.8 us wide). The pulse that was lost had its HIT edge within a nanosecond of a clock edge.
  The adc_bridges had two thresholds (0.6 and 1.1 V) and report the state between them as unknown; so
  the RTL saw CLK go 0 -> X -> 1, which Verilog takes as two rising edges, and HIT as X at the first: the
  synchroniser held X for two clocks, and `hit_s2 & ~hit_s3` was never 1. A real flip-flop resolves to 0
  or 1 and counts the pulse one clock later at worst. Shown without the front end by
  tests/cases/cosim_hit_sweep.sp (64 HIT edges stepped by 0.156 ns across a clock edge: 63 counts with
  two thresholds). Fix in the simulation view only: one threshold at mid-supply (0.9 V), no unknown band
  (64 counts; tests/cosim_test.tcl keeps the case).
- **Trim bench time.** Each trial of the threshold bisection was a 32 us transient of the whole channel in
  its own ngspice process: 17 s each, most of it reading the kit's models and stepping through the clock's
  edges, and 12 minutes a sample; with 30 samples the sign-off run took 76 minutes. Fix: the 50% points
  come from one ngspice process on the front end alone, with the code held by kit buffers and the charge
  altered between transients (bisection in the control loop, 48 s for both codes). Its devices are drawn
  in the same order as in the search deck, so both see the same sample (at seed 7 the front end's node
  voltages agree to seven digits). The search itself, 850 us of the channel with its 5 MHz clock, stays
  at about 6 minutes a sample.
- **Model check at ss.** Run outside signoff, some pshort bins stop ngspice at ss_cold with a negative Pclm;
  signoff's own start-up file sets ng_nomodcheck, and the trim bench's decks do the same.
- **d_cosim bit order.** ngspice maps the first node of a d_cosim list to the vector's top bit.
- **ngspice**: `onoise_total` is already an rms voltage; vectors made by `meas` live in the plot that was
  current; `$&name` in a `foreach` body is substituted when the loop is read; `{$var}` joins a variable
  to text in a file name.

## Repairs after the review of the first cut (R11 to R19)
Figures are from `signoff sim` runs of the named bench at the named corner, 2026-12-23/24, schematic
unless marked extracted (the drawn core through `make extract`).

- **Silent strip noise (R11).** The strip's noise resistor had `temper` in its value, so ngspice built a
  B-source, which makes no noise in .noise. Fix: a true resistor of 2kT0/(q IL) with tc1 = 1/300.15 K,
  so that 4kT/R = 2qIL at every temperature (benches/lib/sensor.spice). The kit's model gives Mf and its
  floor copy 0.64 to 0.95 of 2qIL (the Vsd of the reset moves it); bench noise reads that share from the
  .noise summary and adds the shortfall at IN (rn's own output density times 1 - share), and fails when
  rn or a reset device is missing from the summary. ENC at tt went from 163.2 to 174.0 e- on the
  first-cut circuit (noise, tt) before the repairs below.
- **Pole-zero floor copy (R12).** One W = 100 um device stood for 100 W = 1 um floor units: narrow-width
  effects gave it 37 to 65% of its share. Fix: 100 repeated units. The conductance ratio (op.pz_ratio)
  is 99.6 / 98.2 / 100.4 at tt / ss_cold / ff_hot.
- **Supply bench (R13).** The figure was read from 5 us after the ripple's start, and the strip's return
  (10 kOhm, 10 nF) relaxed within each half period. Fix: the figure from the first edge, the return
  filtered by 1 MOhm and 10 nF (10 ms, a board requirement), and a chip-alone figure beside it.
- **Supply path below 1 MHz (R14).** An .ac of VDD showed the charge amplifier's input moving 1.4 mV per
  volt off VDD at 100 kHz: the fold node F is held from VSS, so the input's cascode M2 (L = 0.5) saw the
  whole ripple on its drain and passed 1/(gm ro), 30 mV/V, to X1, the input's drain. Fix: L = 2 input
  cascodes in the CSA and in A2, their gate line VCP 0.2 V lower (bias), and a cascoded bias core (the
  reference moved 5%/V; now 0.15%/V). The 100 kHz disturbance on the schematic went from 339 to 58 e-
  (supply, tt).
- **Headroom (R15).** The CSA's fold sink had 2 to 9 mV of Vds - max(Vdsat, Vgs - Vth); A2's sink 35 mV;
  the holder PMOS sat in triode (W = 0.6, L = 20: -77 mV at tt, -430 mV at ff_hot). Fixes: the CSA's sink
  8 times wider (moderate inversion) with its cascode gate 0.3 V higher (RC 460 um); A2's sink in unit
  fingers and 7 times wider; the holder W/L = 5, saturated within SHI's 0.25 V under VDD and able to
  carry the 450 nA of 3 nA leakage. Bench op lists 114 devices; the least margin is 109 to 115 mV.
- **Computed figures (R16).** The holder's current is read from its device; every charge is the integral
  of the deck's own source (one procedure, meas::pulse_gain, for every bench); the linearity pulses now
  carry their whole charge; the logic view's bridges drive the corner's supply.
- **Threshold climbing with rate (R17).** The holder integrator's tail was switched off at each pulse and
  its L = 20 mirrors, at tens of pA, took tens of microseconds to recover: a net 75 pA out of VH, and
  the threshold rose by 25 mV over 64 pulses after the holder was widened. Fix: the integrator stays
  biased and its input is switched between A2O and a copy of VBL, with a 4 to 7 us hold-off after each
  pulse. Then, in turn: the gate comparator (26 nA) let the integrator see 30 mV of each pulse's leading
  edge (fix: 0.25 uA tail and an RC of 0.6 us at the integrator's input); the input switch's charge
  shared into VBL moved VTHL by 2 mV for 20 us (fix: the holder's own filtered copy VBLF); the hold-off's
  sink on VBN kicked VBN by 1 mV at each pulse (fix: a local diode, no switching device on the shared
  bias lines); the gate comparator and integrator loaded SHO by about 0.1 pF and cut the gain by 10%
  (fix: both read A2O, SHO's low-impedance source). The function bench's train gives 37 e- at tt
  (function, tt, before the last repairs of the supply coupling).
- **Runts (R18).** The discriminator's only positive feedback went through HIT and the hysteresis
  switches: held within a few uV of the trip, HIT settled at 0.1 to 0.6 V. Fix: a latching second stage
  (cross-coupled loads 1.5 times the diodes); bench disc: runt fraction 0.014 / 0.016 / 0.009 (limit
  0.1). The trim bench now fails on a runt.
- **Plate swing (R19).** Read from the plate's levels 200 ns before each edge of TP (meas::settled_levels).

## Other failures met in this round
- **Holder offset from narrow mirrors.** The integrator's output mirrors copied a W = 2 diode with
  W = 0.42 devices: about 2 times, not 0.21, and unequal on the two sides; SHO sat 4 to 10 mV under VBL.
  Fix: 1:1 unit mirrors and a 6:7 input pair that cancels the output stage's Vds mismatch: within 1.7 mV.
- **A2's density.** Its sink ratio 2.27:1 was drawn as one 2.27 um finger against a 1 um one; in unit
  fingers the same ratio put SHI 13 mV above IN. Fix: 63 and 24 unit fingers, SHI - IN within 0.9 mV.
- **A second operating point.** Without ngspice's hsa compatibility (which signoff sets), an op at
  ss_cold settled with the holder off and SHO 0.2 V under VBL; scratch runs now use signoff's start-up
  lines. A dummy switch (drain and source on SHO) stopped gmin stepping at ff_hot and was removed.
- **Input width on the true noise.** With the strip's and the reset's shot noise counted, the width sweep
  fell towards its low end: W = 121.6 um (19 fingers), ENC within 0.2% of the sweep's lowest.
- **The drawn core is slower.** Extracted, the 1 us shaper peaked at 1.30 / 1.46 / 1.14 us: SHI carries
  0.48 pF of wiring, CSAO 0.59 pF, and the long resistors their own capacitance to their n-well. Fix:
  Rsh and R2 shortened to 1944 and 972 um (1.07 / 1.19 / 0.95 us extracted); the leaf-schematic front end
  of benches op and noise_opt carries the extraction's largest loads, on which the noise optimum in tau
  lies at 1.2 of the design value, where the slow corner would peak near 1.4 us.
- **Names after extraction.** The extraction renumbers devices, so device probes fail on the drawn core:
  bench op and the tau and width sweeps wire the leaf schematics (benches/lib/afe_leaves.spice), and
  bench noise finds the reset devices in the extraction by their nets and size.
- **Sign-off time.** One trim search took 10 minutes: the clock's 1 ns corners are breakpoints, after each
  of which ngspice restarts its step at 0.1 ns and doubles it back (30 time points, 80 iterations a
  clock period). A clock with smooth 3 ns edges (tanh of a sine, 100 Ohm) has no breakpoints, and with a
  50 ns step ceiling and KLU the same search took 2.7 minutes and found the same code. The extraction
  gave 558 MOS devices for the schematic's 276 (every finger and unit, 86 dummies): merged again by
  scripts/merge_fingers.tcl (exact in the nominal; the kit's mismatch scales with the total width), the
  pulse and noise benches agree to 0.1% and run 3.5 times faster.
- **Holder current over its range (R6).** Shortening Rsh to 1944 um raised its DC current, (SHI - VBL)
  over Rsh, and the holder's to 167 / 74 / 272 nA (bench op, tt / ss_cold / ff_hot): over the 250 nA
  range at ff_hot. Fix: a fixed share from a long VBP copy into SHI (MBL and MBL2 in series, L = 25 um,
  30 nA at ss_cold, 36 at ff_hot); the holder then carries 236 nA at ff_hot and 10 nA at ss_cold with
  no leakage (bench op). A single device below W = 0.7 um gave no less current (at W = 0.42 um more:
  the holder went to zero at ss_cold with no leakage, SHO 15 mV under VBL).
- **A window on both sides of the holder (tried, withdrawn).** The trim search's 40 -Q edges of the
  test charge are negative pulses, which the one-sided gate lets the holder integrate. A second
  comparator that held the integrator off also below the window (A2O 8 mV under VBLF) made the
  operating point unsolvable: at tt and 0 nA Newton, gmin and source stepping failed and the transient
  operating point settled with the bias half off and SHO 382 mV under VBL; a DC sweep of the leakage
  from the solved point failed at every 0.05 nA step as well, with the one-sided gate too. The trim
  benches start from such an operating point at every sample. Withdrawn; the -Q edges stay as they are
  (see the trim figures in the datasheet).
- **Sign-off time, the clock.** Profiled on the search deck (schematic, tt, nominal sample): with the
  analog clock through an adc_bridge into d_cosim, 21,300 accepted points, 150,000 Newton iterations,
  4 minutes; a 100 us stretch with the logic idle took 11,900 iterations with the clock running and
  2,400 with it stopped: each clock edge at the bridge cost about ten iterations of the whole circuit.
  Raising the step ceiling to 90 ns let ngspice step over clock pulses (code 16 found for 13). A digital
  clock into d_cosim removed the cost but Icarus cannot go back when ngspice rejects a step ("time
  reversal", 6 to 32 times a search). Fix: the long benches (trim, function) use the logic as XSPICE
  gates (Yosys to AND, OR, XOR, NOT and reset flip-flops, scripts/json2xspice.tcl) with the tester's
  clock as a digital source inside that view; XSPICE's own models back up with the analog steps. The
  same code is found (13 and 17 on the two samples tried), the search takes 70 s, the function bench at
  tt 3.6 minutes instead of 7.4 (64 counts). The d_cosim view stays for its test.
- **Sign-off time, the threshold trials.** Each of the 18 trials of the trim bench's bisection solved
  its operating point from cold, with gmin stepping: 5 s of the 6 s a trial took. Fix: an operating
  point at each code is written to a file and given to that code's trials as .nodeset lines (restored
  by reset before each trial); the same 50% points, 37 s for both codes instead of 2 minutes.

## The drawn core, second round (extracted)
Figures from `signoff sim signoff/hawcs.toml BENCH` on the extracted core (make extract), 2026-12-24,
three corners unless one is named; scratch variants of a run's deck are named as such.

- **A stale extraction.** With `extracted` set, `signoff extract` writes the configured netlist back to
  build/extracted/hawcs_core.spice ("extracted by the project"), so `make extract` copied the old
  merged netlist onto itself and every layout edit went unseen. Fix: the configuration takes its
  simulated netlist from a variable (simnet) that the Makefile empties for `signoff extract`, which
  then extracts the GDS with Magic.
- **The holder beside A2's output node.** The holder's output stage was packed with A2, so its nA nodes
  shared A2's channel: O (A2's high-impedance node, the pulse at full swing) lay beside HA for the row's
  length (31 fF) and beside HOB in the spine (10 fF). Fix: the holder's output stage in a row of its
  own (layout/hawcs_core.tcl, rows_sh) and the spine's trunks ordered swing nets, static nets, then the
  rest. O's coupling to the holder fell to under 1 fF; the undershoot row at ff_hot from 1.57% to 1.21%.
- **Resistor legs.** Each leg of a drawn res_high_po is a device with its own heads (about 0.97 um of
  body each, kit model), so a 26-leg resistor is 4.8% over its schematic value and a 2-leg one 2.4%:
  the CSA's degenerated sink mirror (XRD/XRS) moved 2.2%, the input's current 2.1%, IN 1.2 mV under SHI
  and the pole-zero conductance ratio about 4% at ff_hot (a scratch op of the pulse deck). `signoff
  extract` holds the legs' summed length to the schematic's, so the legs cannot be shortened; XRD is
  drawn in 14 legs of 36.8 um, which gains 2.4% as XRS does. SHI - IN -0.11 mV extracted at ff_hot;
  undershoot 1.21% to 0.99%.
- **Merged arrays.** scripts/merge_fingers.tcl merged the 100 Mpz units into one W = 100, nf = 100
  device; the kit's model corrects the threshold by the device's total width (delvto's 0.008*7/w term),
  so that device carries 5.6% less current than 100 units in weak inversion (a three-device ngspice
  check). A slow tail of 0.5% followed every pulse at ff_hot, which the unmerged extraction did not show
  (0.08%, scratch run). Fix: N schematic instances on the same nets become one unit with m = N and
  mult = N. Undershoot 0.26 / 0.29 / 0.15% (pulse).
- **A2 too slow for the drawn SHI.** With 0.57 pF of wiring on SHI and 0.15 pF on A2's O and F, A2's
  closed loop lagged the shaping: CSAO's step and A2O rang, and SHO dipped 5% under its baseline 1.5 us
  after the peak at ff_hot (outside the undershoot row's window, which starts 3 us after the charge).
  The dip was not the holder (VH frozen by 10 nF in a scratch run: no change) but A2's inner nodes (their
  ground capacitance removed in a scratch run: 1.1%). Fix: A2's compensation 0.2 to 0.1 pF; a scratch
  0.28 pF made it 11%. The shaper loop, with the extraction's loads on IN, CSAO, SHI and SHO, keeps
  72 to 76 degrees (shaper_loop).
- **The noise optimum in tau.** Once A2 was faster the pulse peaked earlier and the tau sweep's lowest
  ENC lay at its end (1.4 times the design value; ENC at the design 1.037 times it, noise_opt at tt, a
  locked row). Rsh and R2 went to 1.25 times (2430 and 1215 um): 1.0098 (noise_opt, tt), peaking 1.04 /
  1.16 / 0.92 us, INL 1.11 / 1.09 / 0.66% (pulse, linearity).
- **The CSA loop with the drawn core's loads.** The loop benches carried 15 fF on CSAO; the extraction
  gives 0.68 pF. With it the CSA kept 62 degrees at tt; Cc 0.1 to 0.15 pF gives 67 (csa_loop). At
  ff_hot the loop gain has a sharp resonance near 6 kHz, far under the crossing (the VGF loop, 91 dB,
  166 degrees between two points at 100 a decade), past which the phase unwrapped from 100 Hz read
  +244 degrees for -116 and the bench printed a margin of 420 degrees, which the row passed. Fix:
  meas::phase_margin takes the phase at the crossing in (-360, 0] (a test covers it), and the loop
  decks sweep 100 points a decade. The resonance itself is not followed up here: no row covers the VGF
  loop's damping.
- **The bleed's headroom.** MBL (L = 20) above MBL2 (L = 5), one gate: at ff_hot SHI is 0.27 V under VDD
  and MBL2 kept 47 mV over Vdsat (op, R15's row). Fix: MBL L = 12, W = 0.7 sets the current and MBL2
  L = 20, W = 3 at SHI's side is the device in saturation: 114 mV; the holder 38 nA at ss_cold with the
  longer Rsh, 4 nA with no leakage.
- **The threshold climbing again (R17).** With the faster A2 and the longer tau the function bench's
  train gave 89 / 120 / 80 e- (tt / ss_cold / ff_hot; limit 40). A scratch copy of the deck that wrote
  the bias's nodes showed VBL, and VTHL with it, rising 2.5 mV within the first five pulses while VBN,
  NC and the sink that sets VBL stayed within 30 uV: a current of about 2.5 nA flowed into VBL, whose
  only DC path is the bias's 1 MOhm. Its source was the holder's input switch: SI, with its 1 pF, was
  switched onto VBLF when the gate closed, already a few tens of mV up the pulse, and that charge went on
  to VBL at every pulse (25 fC at 100 kHz). Fix: a switch pair that moves only the integrator's gate
  (SG, between SI and VBLF); SI keeps its charge while the integrator holds. 36.8 / 36.2 / 34.9 e-
  (function).
- **The operating point at 3 nA.** Since the switch pair on the integrator's gate, Newton from cold at
  3 nA ended at ss_cold in a state with the bias half on (7 uA of supply; gmin and source stepping
  failed), and a guess of the bias's levels (.nodeset) moved the failure between the 0.35 and the 3 nA
  points. A transient from that state returns to the channel's within 300 us (a scratch run), so it is
  no second operating state of the circuit. Fix in bench op: the bias's guess, and 3 nA reached by a DC
  sweep of a second leakage source from the solved 0.35 nA point in 0.1 nA steps (0.265 nA steps lost
  the channel's state on the way). SHO - VBL at 3 nA 0.39 / 1.93 / -1.29 mV; the bench costs 6 CPU
  minutes for the three corners.
- **The crossings (make crossings, first record).** With Rsh 2430 um the ff process at 70 C with high R
  and C peaked at 1.412 us (row 1.4) and ss at -20 C with low R and C at 0.747 us; the bleed (MBL
  L = 12) took the holder's current to zero with no leakage at ss with low R and C, and the stretch
  baseline row read 9.24 mV there. Fixes: Rsh and R2 to 2360 and 1180 um (1.390 and 0.736 us at those
  crossings, pulse; the tau ratio of noise_opt 1.0127 at tt) and MBL L = 20 (holder 7.8 nA at 0 nA at
  ss with low R and C, op; baseline shift 0.29 mV there, leakage).
- **The power bench's count (found, not mended).** Bench power prints count = 0 at tt, where its deck
  sends three pulses after EN. A scratch copy that wrote the logic's outputs shows HIT firing at 13,
  23 and 33 us and COUNT stepping 1, 2, 3, then falling to 0 at 34.45 us, one clock after the third
  HIT falls, with RST_N and EN steady. The same kit-cell netlist alone (build/synth/hawcs_logic.spice,
  ideal 1 us HIT pulses at the same times, a scratch deck) holds 3 to the end, and the XSPICE-gate view
  of the same synthesis counts 64 of 64 in bench function. The cause is not found in this round; the
  power figure (44.3 uW) includes the three increments and the clear. It stays open in
  signoff/pending (power_count) for the logic's own bench and flow.
- **A trim sample that found code 0.** In the sign-off run of c19994f one of the 30 mismatch samples
  (sample 27) found code 0 and the dispersion read 145.5 e- sigma: its search deck's operating point
  failed Newton, gmin and source stepping, and ngspice's transient fallback left the bias half on with
  VBL 0.6 V high, which its 9 ms filter held through the search. A guess of the bias's levels did not
  help. Fix: the search starts from the front end's operating point at code 16 (the code after reset),
  which the threshold decks solve anyway, given as .nodeset (names under the channel's instance); the
  same sample then solves directly and finds code 18 (a scratch copy of its deck), and the search takes
  1.5 instead of 2 minutes.
- **The planted shaper fault went unseen.** With the faster A2 and the longer tau, R2 given Rsh's length
  peaked at 1.386 us at ss_cold, inside the 1.4 us row, and the fault was not caught. The design is not
  made slower for it: the planted slip became Csh given C2's size, and later Rsh with a digit dropped
  (tests/faults/shaper_rsh_digit.patch, caught by the peaking row at every corner).
- **The power bench's clock.** Its pulse clock's 1 ns corners were breakpoints, as in the trim bench
  before: 12 minutes of the sign-off. The clock is now a smooth tanh of a sine, as the trim bench's was.

## The fastest crossing: INL (extracted)
Figures from `signoff sim` of the named bench and corner on the extracted core, 2026-12-24; "scratch"
marks a copy of a run's deck or of the extraction edited by hand, not the design.

- **INL over 2% at ss, -20 C, 1.71 V, low R and C (crossing ss_rc_low).** The linearity deck's 10 ns
  step ceiling read 1.93% FS there; 5 ns 2.00, 2.5 ns 2.09, 1.25 ns 2.08 (scratch copies of the deck).
  The deck now takes the ceiling as a parameter, and the record row inl_fine of signoff/records.toml
  runs it at 2.5 ns: 2.087% FS, missed. Cause: A2's fold and load carried 0.25 uA against its input's
  0.95 uA. At this crossing the pulse is fastest and Cf smallest; while CSAO stepped, A2 could not hold
  SHI (19.8 mV down at 6000 e-, a third of CSAO's step), its input's current about doubled, the fold
  cascode cut off (F up 79 mV: 13.1 uV/e- against 5.2 at 500 e-) and O slewed at the load's 0.25 uA. SHI's
  excursion, and with it Mpz's departure from Mf's voltages, grew faster than the charge. Attempts
  (scratch edits of the extraction, 2.5 ns): fold 0.5 uA, 1.72% (SHI 4 mV under IN); fold 1 uA, 1.32%
  (SHI 3 mV under IN). Fix: load M5 two bias units (1 uA), fold cascode M4 and load cascode M6 four
  times wider at the same density, fold sink MS 96 unit fingers so that A2's input keeps the CSA input's
  density (SHI - IN -0.60 / -0.04 / -1.03 mV, op). With 95 fingers INL at ss_rc_low was 1.16%; the
  final design (with the later repairs below) gives 0.93% there at 2.5 ns, 0.87% at 10 ns, and at most
  0.94% at any crossing (make crossings, doc/crossings.md); at 1.25 ns ss_rc_low reads 0.94%, within
  0.02% FS of the 2.5 ns figure.
- **The threshold under a pulse train climbed again (R17).** With A2's faster output the function bench
  read 35.9 / 37.0 / 43.5 e- (tt / ss_cold / ff_hot; row 40; 95 fingers: 36.3 / 42.5 / 46.5). The holder's
  gate closed 0.25 us after A2O crossed it (comparator output GC slewed by its 0.25 uA tail through 30 fF
  of wiring to the hold-off's kit cells), and SI had by then sampled 38 mV of a 3000 e- pulse's leading
  edge, which the integrator took in once the hold-off ended (a scratch copy of bench pulse, ff_hot).
  A doubled comparator tail closed the gate at 0.33 us (R17 5.8 / 3.6 / 23.8 e-), but bench op then
  found no operating point at ff_hot (as W = 2, nf = 1: none at all; as two W = 1 fingers: the 3 nA
  sweep lost the channel's state). Every op point there already needs ngspice's true gmin stepping; a
  guess of VBL, itl1 and itl2 of 500, KLU, pivtol, a 1e14 shunt or gmin 1e-13 did not mend the sweep
  (scratch copies of its deck). Withdrawn. Fix, in the layout: the gate's inverter XGI1 beside the
  comparator, its tail in the filter row (GC's wiring 15 fF); the gate closes at 0.35 us, SI samples
  22.7 mV, R17 -1.9 / -9.8 / +8.6 e- (function).
- **The crossings record without its headroom table.** scripts/crossings.tcl listed the devices with a
  bare `listing`, after which ngspice exits 1; the script stopped there and the record ended after the
  table's heading. Its warnings, on the same stream, also broke listing lines. Fix: the exit status is
  not the check (the device list is) and the warnings go to a file of their own.
- **Peaking over 1.4 us at ff, 70 C, high R and C (crossing ff_rc_high).** With A2's fold at 1 uA the
  crossing peaked at 1.398 us, and once the gate's inverter moved (O 1.6 fF, SHI 2.4 fF more wiring)
  at 1.415 us (pulse; 1.390 us before). The peaking time there follows A2's loop as much as the RC:
  Rsh 2360 to 2300 um moved it only to 1.395 us. Fix: Rsh and R2 2270 and 1135 um: 1.385 us, 0.739 us
  at ss with low R and C, and ENC at the design tau 1.0159 of the tau sweep's lowest (noise_opt, tt; row
  1.02; 1.0145 at 2300 um). The planted fault follows (227 um).
- **The loop benches' operating point.** After the change of Rsh the CSA loop bench at ss with low R
  and C found no operating point (gmin and source stepping failed; ngspice's transient fallback left
  the bias half on and the loop gain under 0 dB). Bench op has long given Newton the bias's levels as a
  first guess; the loop benches now give the same guess, and both converge at the three corners and
  the five crossings (csa_loop, shaper_loop).

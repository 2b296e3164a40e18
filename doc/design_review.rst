HAWCS review table
==================

Each finding of the plan review (R1 to R10), of its second reading (cases 1 and 2) and of the review of
the first cut (R11 to R19), with its failing case, its severity, the fix (or the reason for none) and the
run that covers it with that run's result. The plan review gives no grades; it stopped each of its three
parts at five serious faults, so R1 to R10 are serious here. R11 to R19 carry the grades of their review.

Unless a line says otherwise the results are from one sign-off run, ``signoff run signoff/hawcs.toml`` on
commit d07a9ea, 2026-12-24 (ngspice 45, sky130A combined models; verdict SIGNOFF OPEN, only the model's,
the logic's and the flow's rows open), with the drawn core (charge amplifier, reset and pole-zero pair,
shaper) **extracted** (Magic, capacitance only) and the other blocks (bias, discriminator, threshold DAC,
test charge, logic) from their **schematics**. Benches op, noise_opt, csa_loop and shaper_loop wire the
core's leaf schematics with the extraction's loads on IN, CSAO, SHI and SHO, as their decks say; their
figures are schematic. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, high R and C), ff_hot (ff,
1.89 V, 70 C, low R and C). Figures are given tt / ss_cold / ff_hot. Open items stand in signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 16 24

   * - ID
     - failing case
     - severity
     - fix
     - run
     - result
   * - R1
     - a resistor between the pole-zero pair and A2 moves Mpz's source and the zero
     - serious
     - Cpz and Mpz straight into A2's summing node SHI; A2's input is 3 of the CSA input's 19 fingers at
       the same current density, so SHI sits at IN; Rsh and Csh the CR, R2 and C2 (to VDD) the RC
     - op (r1_shi_in_offset); pulse; linearity
     - SHI - IN 0.29 / 0.90 / -0.16 mV (row -5 to 5); peaking 1.041 / 1.156 / 0.920 us (0.7 to 1.4);
       INL 1.11 / 1.15 / 0.65 % FS (2)
   * - R2
     - the folded cascode's closed-loop output impedance with 2 pF of Cpz adds a 1.4 us pole
     - serious
     - lvt PMOS source follower inside the Cf/Mf loop drives CSAO; Cc 0.15 pF for the drawn core's
       0.68 pF on CSAO
     - pulse; csa_loop
     - peaking as in R1; CSA loop 67.1 / 67.5 / 67.5 deg (60). The step of CSAO into the loaded shaper
       is seen in the pulse bench's extracted core, not in a bench of its own
   * - R3
     - a fixed Isat from a bias replica has no margin at ss_cold
     - serious
     - VGF loop (nA OTA, CSAO against a replica of IN, 10 pF), floor copies of Mf and Mpz; the reset
       keeps a floor with no leakage
     - function at ss_cold; op at 0 and 3 nA
     - 64 counts at every corner; reset floor 0.18 / 0.39 / 0.19 nA (row at least 0.1); SHO - VBL at
       0 nA -0.05 / 1.15 / -1.69 mV, at 3 nA 0.39 / 1.93 / -1.29 mV (rows -5 to 5). **Open:** the model's
       record of 6000 e- at 100 kHz at ss_cold (signoff/pending, model)
   * - R4
     - supply ripple through the input's gate-drain overlap, 300 to 450 e-
     - serious
     - input cascodes (L = 2) with a VDD-referenced gate, degenerated fold sinks, local decoupling; the
       drawn core's nets ordered by how they ride the supply (layout/hawcs_core.tcl)
     - supply; the ledger (make ledger, doc/in_ledger.md)
     - 32.9 / 40.2 / 42.3 e- at 1 MHz (row 150); IN's wiring to nodes that do not ride VDD 1.70 fF
       (budget 2.8 fF), extracted
   * - R5
     - a plain servo lowers the baseline under a steady rate
     - serious
     - baseline holder: an integrator gated by its own comparator and a hold-off after each pulse, a
       stuck timer
     - leakage; function (r17_threshold_shift)
     - baseline shift 0.10 / 0.44 / 0.08 mV (stretch 5); threshold after 64 pulses at 100 kHz +36.8 /
       +36.2 / +34.9 e- (row 40). **Open:** the 50 ms record from the model (signoff/pending, model)
   * - R6
     - the servo must carry (SHI - VBL)/Rsh, not only 35 nA
     - serious
     - holder W/L = 5, saturated; a fixed bleed from VBP carries part of Rsh's current
     - op (r6_holder_current)
     - 109.5 / 38.5 / 190.1 nA (row 0 to 250); 451 nA at 3 nA of leakage, ff_hot
   * - R7
     - VDD - VCAL is 24 to 48 mV: NMOS switches never conduct
     - serious
     - two pfet_01v8 switches (plate to VDD, plate to VCAL) driven by kit inverters
     - trim; dac
     - the plate's settled swing 26.0 mV for 1500 e- (trim, tt); searches end at codes 17 / 19 / 17
       (function); trimmed dispersion 22.5 e- sigma over 30 samples (row 40)
   * - R8
     - test-pulse sequencing: a -Q edge before each +Q, a ninth +Q after BUSY
     - serious
     - plate to VCAL, 75 cycles, plate to VDD (+Q), 25-cycle window; the search ends with the plate at
       VDD; counting with EN high and BUSY low
     - function
     - 64 of 64 at every corner, BUSY low at the end. **Open:** the logic bench's cases (last pulse, EN
       during BUSY; signoff/pending, logic_bench)
   * - R9
     - noise limits the 8-pulse vote
     - serious
     - the CI row stays the noiseless mismatch run; the procedure repeats the search
     - the model's record
     - **Open:** the model is not built (signoff/pending, model)
   * - R10
     - budgets: ENC 165 to 175 e- at typical; logic about 12 uW
     - serious
     - the noise point from .noise sweeps on the true noise
     - noise; noise_opt; power
     - ENC 145.8 / 129.9 / 164.4 e- (250; stretch 170 at tt); ENC at the chosen tau and width within
       1.0105 and 1.0060 of the sweeps' lowest (1.02); power 44.3 uW at tt (70)

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 16 24

   * - case
     - failing case
     - severity
     - fix
     - run
     - result
   * - 1
     - the holder latches off once SHO rises above its gate, and the channel stops counting
     - serious
     - a stuck timer re-enables the integrator after tens of microseconds above the gate
     - holder_start; holder_ramp
     - start from zero holder current 20.0 / 24.5 / 14.7 ms (row 100); leakage ramp 0 to 0.35 nA in
       100 ms: largest SHO - VBL 0.97 / 8.08 / 1.77 mV (row 10)
   * - 2
     - COUNT cleared only by RST_N or a search: a second exposure loses its loaded code
     - serious
     - COUNT cleared on EN's rising edge, TRIM kept (rtl/hawcs_logic.sv)
     - the logic bench
     - **Open:** the logic bench is not built (signoff/pending, logic_bench)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 16 24

   * - ID
     - failing case
     - severity
     - fix
     - run
     - result
   * - R11
     - the strip's noise resistor was a silent B-source; the reset's shot noise 0.66 of 2qIL
     - high
     - a true resistor with tc1 from the corner's temperature; the bench fails when rn or a reset device
       is missing from the summary and adds the reset's shortfall to 2qIL at IN; the input and tau
       re-centred on the true noise
     - noise; noise_opt
     - ENC 145.8 / 129.9 / 164.4 e-, extracted (the printed first cut 163.2 / 141.9 / 183.9 with the
       silent source; 171.7 / 153.6 / 190.0 with a true one); the kit's reset share 0.81 / 0.65 / 0.94 of
       2qIL, topped up; stretch 170 met at tt
   * - R12
     - the Mpz side's floor copy was one W = 100 um device: conductance ratio 76 to 85, 2.1% undershoot
       at ff_hot
     - medium-high
     - 100 repeated unit copies of every Mf-side device; in the extraction the arrays are merged as m
       copies, not as one wide device (scripts/merge_fingers.tcl)
     - op (pz_ratio); pulse (r12_undershoot)
     - ratio 99.5 / 98.1 / 100.3; undershoot 0.22 / 0.39 / 0.17 % of the peak (row 1), extracted
   * - R13
     - the supply figure was read 5 us after the ripple's start, and the bench's strip return relaxed
     - high
     - the figure from the first edge; the return filtered to VDD with 10 ms (a board requirement); the
       chip-alone figure beside it
     - supply
     - 32.9 / 40.2 / 42.3 e- with the board's return, 35.1 / 41.7 / 44.5 e- chip alone (row 150),
       extracted
   * - R14
     - a 20 mVpp ripple at 100 kHz moved SHO - VTHL by 1587 e- and fired HIT
     - high
     - L = 2 input cascodes, VCP 0.2 V lower, a cascoded bias core; in the layout the nets that ride VDD
       kept from those held from VSS
     - supply (r14_disturbance_100k, r14_false_hits); make supply-sweep (doc/supply_sweep.md)
     - 53.3 / 44.8 / 57.0 e- at 100 kHz (row 150), no HIT edge from the ripple at any corner; the record
       from 10 kHz to 10 MHz in doc/supply_sweep.md
   * - R15
     - the CSA's fold sink had 0 to 4 mV over Vdsat, A2's cascodes 60 to 90 mV
     - medium
     - the fold sink 8 times wider with its cascode gate higher; A2's sink in unit fingers; the holder
       saturated; the bleed's saturated device at SHI's side, W = 3
     - op (r15_headroom); make crossings (doc/crossings.md)
     - least margin 111.5 / 109.2 / 114.6 mV of 115 devices (row 100); every analog device at the four
       crossings in doc/crossings.md
   * - R16
     - figures computed from an assumed current or a nominal charge; bridges at 1.8 V at every corner
     - medium
     - the holder's current read from its device, every charge integrated from the deck's own source
       (meas::charge_e, meas::pulse_gain), the bridges at the corner's supply
     - op; pulse; linearity; noise
     - as in R1, R6, R10
   * - R17
     - the threshold between pulses climbed by +222 / +533 / +153 e- over 64 pulses at 100 kHz
     - high
     - the integrator stays biased and its gate is switched between SI and VBLF (SG), with a hold-off;
       SI's own charge no longer reaches VBL (doc/design-notes.md)
     - function (r17_threshold_shift)
     - +36.8 / +36.2 / +34.9 e- (row 40), extracted
   * - R18
     - within 5 e- of the 50% point HIT gave runts (0.59 V at tt)
     - medium
     - a latching second stage in the discriminator; the trim bench fails on a runt
     - disc (r18_runt)
     - HIT's peak within 0.014 / 0.016 / 0.010 of VDD from a rail with the input within 0.1 mV of a
       trip point (row 0.1)
   * - R19
     - the plate's swing read a few-ns glitch
     - low
     - the plate's settled levels 200 ns before each edge (meas::settled_levels)
     - trim
     - 26.0 mV at tt for VCAL 26.0 mV under VDD

Found at the crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 16 24

   * - ID
     - failing case
     - severity
     - fix
     - run
     - result
   * - C1
     - INL 2.09% FS at ss, -20 C, 1.71 V, low R and C, 2.5 ns step
     - low
     - A2's fold at 1 uA, so its output no longer slews
     - linearity at 2.5 ns (records row inl_fine); make crossings
     - 0.93% FS, extracted

# HAWCS review table

Each finding of the plan review (R1 to R10) and of the second review of the plan (cases 1 and 2), with
the run that shows it and its result, or why it is still open. Figures are from schematic simulations:
the sign-off run `signoff run signoff/hawcs.toml` that `.ci/run` made in a clean clone on 2026-12-23
(commit 7c230bb; ngspice 45, sky130A combined models), unless a line says otherwise. Open items are also
rows of signoff/pending.

## Plan review

| ID | finding, in short | fix in the first cut | run | result |
|---|---|---|---|---|
| R1 | a resistor between the pole-zero pair and A2 moves Mpz's source and the zero | Cpz and Mpz go straight into A2's summing node SHI; A2's input is 4 of the CSA input's 25 fingers at the same current density, so SHI sits at IN; Rsh and Csh make the CR, R2 and C2 (to VDD) the RC after A2 | op.shi_in_mv; pulse.tpeak_us; linearity.inl_pct, at three corners | SHI - IN: -0.77 mV (tt), -4.16 mV (ss_cold), +2.91 mV (ff_hot), all inside the project row's +-5 mV. Peaking 1.027 / 1.202 / 0.899 us (0.7 to 1.4). INL 0.57 / 0.60 / 0.64 % FS |
| R2 | the folded cascode's closed-loop output impedance with 2 pF of Cpz adds a 1.4 us pole | lvt PMOS source follower (own n-well, 4 uA) inside the Cf/Mf loop drives CSAO | pulse.tpeak_us; csa_loop.pm_deg with Cpz as the CSA's load | peaking as in R1; CSA loop 74.9 deg at tt, 75.9 deg at ss_cold, 75.0 deg at ff_hot. The separate step of CSAO into the loaded shaper was not run: the csa_loop bench loads the CSA with the real shaper instead |
| R3 | a fixed Isat from a bias replica has no margin at ss_cold | VGF loop: a nA OTA compares CSAO with a replica of IN (two input fingers as a diode), 10 pF on VGF; floor copies of Mf and Mpz biased at 0.1 nA; anti-latch diode from VGF to CSAO for power-up | function.count at ss_cold | function.count 64 at ss_cold (trim code 16), and at tt and ff_hot; VGF 0.51 V at ss_cold, 1.45 V at ff_hot (op). **Open:** the recorded make target at leakage 0 and 3 nA and 6000 e- at 100 kHz (ss_cold) is not built yet |
| R4 | supply ripple through the input's gate-drain overlap, 300 to 450 e- | input cascode (lvt PMOS) whose gate rides VDD; fold sinks degenerated; local decoupling of VBP and VCP in the CSA | supply.disturbance_e at three corners, after 30 us of ripple | 116.8 e- at tt, 121.7 at ss_cold, 124.4 at ff_hot (limit 150). **Open:** the ledger of every capacitance at IN and its far node is not written yet |
| R5 | a plain servo lowers the baseline under a steady rate | baseline holder: a gated integrator that runs only while SHO is under VBL plus about 12 mV (its own comparator), and a stuck timer (second review, case 1) | leakage.shift_mv | 0.39 / 0.44 / 0.48 mV at tt / ss_cold / ff_hot (stretch limit 5 mV). **Open:** the project row of threshold shift after 50 ms of 3000 e- at 100 kHz comes from the model, which is not built yet |
| R6 | the servo must carry (SHI - VBL)/Rsh, about 120 nA, not only 35 nA | holder device range 0 to 250 nA; its current printed at each corner | op.holder_na (project row r6_holder_current) | 133.4 nA (tt), 66.3 nA (ss_cold), 208.3 nA (ff_hot) |
| R7 | VDD - VCAL is 24 to 48 mV: NMOS switches never conduct | two pfet_01v8 switches (plate to VDD, plate to VCAL), driven 0/VDD by kit inverters from TP | trim.plate_swing_mv; dac, trim figures | plate swing 26.8 to 27.8 mV over 30 mismatch samples for VCAL 26.0 mV under VDD; searches found codes 8 to 20; trimmed dispersion 20.8 e- sigma (limit 40). Ctest is 9.25 fF in the kit's model (area and perimeter), and the benches now set VCAL for that value (docs/design-notes.md) |
| R8 | test-pulse sequencing: a -Q edge before each +Q, a ninth +Q after BUSY | each test period: plate to VCAL, wait 75 cycles (15 us), plate to VDD (+Q), 25-cycle count window; the search ends with the plate at VDD; BUSY falls 50 cycles later; counting only with EN high and BUSY low; COUNT cleared at the search's end | function.count = 64 exactly | 64 at tt, ss_cold and ff_hot (codes 16, 16, 15). **Open:** the logic bench's cases for the last pulse and for EN during BUSY (the logic bench is not built yet) |
| R9 | noise limits the 8-pulse vote: one search spreads 60 to 68 e- | the CI row stays the noiseless mismatch run; the datasheet's tester procedure repeats the search and stores the rounded mean code | model calibration record | **Open:** the model and its record of the noisy procedure are not built yet |
| R10 | budgets: ENC 165 to 175 e- at typical; logic about 12 uW | noise point chosen from .noise sweeps | noise.enc_e; noise_opt rows; power.power_uw | ENC 163.2 e- at tt (binding 250, stretch 170), 141.9 at ss_cold, 183.9 at ff_hot; input width 160 um, ENC at the chosen point over the sweeps' lowest 1.001 (width) and 1.008 (tau); power 44.8 uW at tt (limit 70) |

## Second review of the plan

| case | what was found | fix | run | result |
|---|---|---|---|---|
| 1 | the baseline holder latches off once SHO rises above its gate (a leakage rise, or a start from zero holder current), and the channel stops counting | a stuck timer in hawcs_shaper: 0.2 pF charged while SHO stays above the holder's gate and emptied when SHO falls under it; after tens of microseconds above the gate, longer than any pulse, it re-enables the integrator, which then slews at its own limited rate | project rows r_holder_start (holder_start.start_ms, from the holder's gate at VDD) and r_holder_ramp (holder_ramp.max_mv, leakage 0 to 0.35 nA over 100 ms) | start: 39.1 ms (tt), 10.8 ms (ss_cold), 69.8 ms (ff_hot), limit 100 ms. Ramp: largest SHO - VBL 4.8 / 2.6 / 5.3 mV, limit 10 mV |
| 2 | COUNT can be cleared only by RST_N or a search, so a second exposure loses the loaded trim code or saturates | rtl/hawcs_logic.sv clears COUNT on the rising edge of EN and leaves TRIM as it is | logic bench, two exposures with a loaded code | fixed in the RTL. **Open:** the case belongs to the logic bench, which is not built yet |

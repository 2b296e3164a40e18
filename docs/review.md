# HAWCS review table

Each finding of the plan review (R1 to R10) and of the second review of the plan (cases 1 and 2), with
the run that shows it and its result, or why it is still open. Figures are from schematic simulations
(ngspice 45, sky130A combined models, `signoff sim signoff/hawcs.toml BENCH --corner C`, 2026-12-23)
unless a line says otherwise; the full sign-off run in CI repeats every one of them. Open items are also
rows of signoff/pending.

## Plan review

| ID | finding, in short | fix in the first cut | run | result |
|---|---|---|---|---|
| R1 | a resistor between the pole-zero pair and A2 moves Mpz's source and the zero | Cpz and Mpz go straight into A2's summing node SHI; A2's input is 4 of the CSA input's 25 fingers at the same current density, so SHI sits at IN; Rsh and Csh make the CR, R2 and C2 (to VDD) the RC after A2 | op.shi_in_mv; pulse.tpeak_us; linearity.inl_pct, at three corners | SHI - IN: -0.67 mV (tt), -4.38 mV (ss_cold), +3.38 mV (ff_hot), all inside the project row's +-5 mV. Peaking 1.048 / 1.218 / 0.920 us (0.7 to 1.4). INL 0.55 / 0.59 / 0.69 % FS |
| R2 | the folded cascode's closed-loop output impedance with 2 pF of Cpz adds a 1.4 us pole | lvt PMOS source follower (own n-well, 4 uA) inside the Cf/Mf loop drives CSAO | pulse.tpeak_us; csa_loop.pm_deg with Cpz as the CSA's load | peaking as in R1; CSA loop 73.8 deg at tt, 75.5 deg at ss_cold, 73.8 deg at ff_hot. The separate step of CSAO into the loaded shaper was not run: the csa_loop bench loads the CSA with the real shaper instead |
| R3 | a fixed Isat from a bias replica has no margin at ss_cold | VGF loop: a nA OTA compares CSAO with a replica of IN (two input fingers as a diode), 10 pF on VGF; floor copies of Mf and Mpz biased at 0.1 nA; anti-latch diode from VGF to CSAO for power-up | function.count at ss_cold | see function_ss_cold in the sign-off table. **Open:** the recorded make target at leakage 0 and 3 nA and 6000 e- at 100 kHz (ss_cold) is not built yet |
| R4 | supply ripple through the input's gate-drain overlap, 300 to 450 e- | input cascode (lvt PMOS) whose gate rides VDD; fold sinks degenerated; local decoupling of VBP and VCP in the CSA | supply.disturbance_e at three corners, after 30 us of ripple | 115.5 e- at tt (limit 150); ss_cold and ff_hot in the sign-off table. **Open:** the ledger of every capacitance at IN and its far node is not written yet |
| R5 | a plain servo lowers the baseline under a steady rate | baseline holder: a gated integrator that runs only while SHO is under VBL plus about 12 mV (its own comparator), and a stuck timer (second review, case 1) | leakage.shift_mv | 0.43 mV at tt (stretch limit 5 mV). **Open:** the project row of threshold shift after 50 ms of 3000 e- at 100 kHz comes from the model, which is not built yet |
| R6 | the servo must carry (SHI - VBL)/Rsh, about 120 nA, not only 35 nA | holder device range 0 to 250 nA; its current printed at each corner | op.holder_na (project row r6_holder_current) | 129 nA (tt), 62.6 nA (ss_cold), 203 nA (ff_hot) |
| R7 | VDD - VCAL is 24 to 48 mV: NMOS switches never conduct | two pfet_01v8 switches (plate to VDD, plate to VCAL), driven 0/VDD by kit inverters from TP | trim.plate_swing_mv; dac, trim figures | see the trim bench in the sign-off table |
| R8 | test-pulse sequencing: a -Q edge before each +Q, a ninth +Q after BUSY | each test period: plate to VCAL, wait 75 cycles (15 us), plate to VDD (+Q), 25-cycle count window; the search ends with the plate at VDD; BUSY falls 50 cycles later; counting only with EN high and BUSY low; COUNT cleared at the search's end | function.count = 64 exactly | 64 at tt (trim code 14). **Open:** the logic bench's cases for the last pulse and for EN during BUSY (the logic bench is not built yet) |
| R9 | noise limits the 8-pulse vote: one search spreads 60 to 68 e- | the CI row stays the noiseless mismatch run; the datasheet's tester procedure repeats the search and stores the rounded mean code | model calibration record | **Open:** the model and its record of the noisy procedure are not built yet |
| R10 | budgets: ENC 165 to 175 e- at typical; logic about 12 uW | noise point chosen from .noise sweeps | noise.enc_e; noise_opt rows; power.power_uw | ENC 168.1 e- at tt (binding 250, stretch 170), 145.6 at ss_cold, 190.8 at ff_hot; noise-optimal rows in the sign-off table; power 44.9 uW at tt (limit 70) |

## Second review of the plan

| case | what was found | fix | run | result |
|---|---|---|---|---|
| 1 | the baseline holder latches off once SHO rises above its gate (a leakage rise, or a start from zero holder current), and the channel stops counting | a stuck timer in hawcs_shaper: 0.2 pF charged while SHO stays above the holder's gate and emptied when SHO falls under it; after tens of microseconds above the gate, longer than any pulse, it re-enables the integrator, which then slews at its own limited rate | project rows r_holder_start (holder_start.start_ms, from the holder's gate at VDD) and r_holder_ramp (holder_ramp.max_mv, leakage 0 to 0.35 nA over 100 ms) | start: 38.8 ms (tt), 10.7 ms (ss_cold), 67.7 ms (ff_hot), limit 100 ms. Ramp: largest SHO - VBL 4.8 / 2.7 / 5.5 mV, limit 10 mV |
| 2 | COUNT can be cleared only by RST_N or a search, so a second exposure loses the loaded trim code or saturates | rtl/hawcs_logic.sv clears COUNT on the rising edge of EN and leaves TRIM as it is | logic bench, two exposures with a loaded code | fixed in the RTL. **Open:** the case belongs to the logic bench, which is not built yet |

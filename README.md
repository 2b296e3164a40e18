# HAWCS: a photon-counting channel for silicon strip detectors in SKY130

HAWCS is a hard-macro photon-counting channel for a 2 to 20 keV X-ray silicon strip readout, in the
SkyWater SKY130 process (sky130A, 1.8 V devices only). One channel takes the holes of one p-on-n strip
(1.3 pF, 0.35 nA of leakage) and counts each photon above a trimmed threshold: a charge-sensitive
amplifier, a first-order CR-RC shaper with pole-zero cancellation and a baseline holder, a discriminator
with hysteresis, a 5-bit threshold trim DAC, a beta-multiplier bias, a test-charge capacitor, and an 8-bit
counter with a trim-search state machine. The core (charge amplifier, reset and pole-zero pair, shaper)
is drawn in Magic (333.5 x 424.0 um) and signed off extracted; the other blocks are schematics, and the logic is
RTL with a Yosys mapping. The real-number model, the logic's own bench and its OpenROAD flow are not
built yet (signoff/pending).

## Block diagram

```
 strip return --||-- VDD (board, 10 ms)
      |
 IN --+--[CSA: lvt PMOS in, cascode on VDD, NMOS fold, follower]--CSAO--+--[Cpz || Mpz x100]--SHI--[A2]--A2O--R2--SHO--[DISC]--HIT--+
      |   Cf (one 3x3 MIM unit) and Mf (reset, gate VGF), IN to CSAO    |        Rsh || Csh, SHI to A2O     C2 to VDD   ^ VTHL       |
      |                                                                 |        baseline holder into SHI <- A2O vs VBL     |            |
 Ctest 9.25 fF <- two PMOS switches to VDD / VCAL <- TP                  VGF loop: Mf's Vsd from CSAO and a replica of IN   |            |
                                                                       [TDAC: VTHL = VBL + (k ITHR + Itrim) Rth, 5 bits]   |            |
 [BIAS: beta multiplier with start-up; VBP VBN VCP VCN VBL]            [LOGIC: HIT synchroniser, 8-bit counter, trim FSM] <+
                                                                        CLK RST_N EN TRIM_START TRIM_LOAD TRIM_IN -> COUNT TRIM BUSY TP
 |<------------------- hawcs_core: drawn, layout/hawcs_core.tcl ------------------------------->|
```

![layout of hawcs_core](doc/img/hawcs_core_layout.png)

Leaf cells (xschem, `xschem/`): hawcs_csa, hawcs_rpz (reset, pole-zero pair, VGF loop), hawcs_shaper
(A2, CR-RC, baseline holder), hawcs_disc, hawcs_tdac, hawcs_bias, hawcs_inj. Levels above (SPICE,
`spice/`): hawcs_core (csa + rpz + shaper, the drawn core), hawcs_afe (the analog front end),
hawcs_channel (front end and logic). Logic: `rtl/hawcs_logic.sv`.

## Results

From the sign-off runs `signoff run signoff/hawcs_core.toml` (SIGNOFF PASS: DRC of the kit's KLayout
deck and Magic's rules, LVS, capacitance extraction, bench core_noise, the planted layout fault caught)
and `signoff run signoff/hawcs.toml` (SIGNOFF OPEN: only the model's, the logic's and the flow's rows
open) on commit 4e54ee1, 2026-12-25; ngspice 45, sky130A combined models. Corners: tt 1.8 V 27 C;
ss_cold ss 1.71 V -20 C, high R and C; ff_hot ff 1.89 V 70 C, low R and C. "extracted": the drawn core
from Magic's extraction (scripts/merge_fingers.tcl merges its fingers), with the bias, discriminator,
DAC, test charge and logic from their schematics. "schematic": the core's leaf schematics with the
extraction's loads on IN, CSAO, SHI and SHO (benches that probe devices by name or break a loop inside
the core), or a block alone. No figure is from the model yet. A sign-off run writes its table to
build/signoff/hawcs/spec/table.md.

| row | limit | tt | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|
| ENC, 1.3 pF and 0.35 nA with its shot noise on IN (e- rms) | at most 250; 170 at tt (stretch) | 149.5 | 132.7 | 169.0 | noise | extracted |
| peaking time, 3000 e- (us) | 0.7 to 1.4 | 1.026 | 1.139 | 0.906 | pulse | extracted |
| INL, 500 to 6000 e- (% FS) | at most 2 | 0.65 | 0.65 | 0.39 | linearity | extracted |
| trimmed threshold dispersion, 30 mismatch samples, noiseless (e- sigma) | at most 40, tt | 18.3 |  |  | trim | extracted |
| the same at trim code 16 before the search (e- sigma), reported | 500 (stretch) | 121.4 |  |  | trim | extracted |
| largest trim step (e-) | at most 100 | 43.6 | 50.0 | 37.1 | dac | extracted |
| supply disturbance, 20 mVpp square at 1 MHz, board return (e- peak) | at most 150 | 30.7 | 34.6 | 39.7 | supply | extracted |
| the same, chip alone (e- peak), reported |  | 33.0 | 36.1 | 41.9 | supply | extracted |
| the same at 100 kHz, board return (e- peak), project row R14 | at most 150 | 52.0 | 42.3 | 56.2 | supply | extracted |
| the same at 100 kHz, chip alone (e- peak), reported |  | 60.8 | 53.2 | 62.6 | supply | extracted |
| HIT edges from the ripples alone, project row R14 | 0 | 0 | 0 | 0 | supply | extracted |
| power, counting 3000 e- at 100 kHz, logic on kit cells (uW) | at most 70, tt | 42.1 |  |  | power | core extracted, logic as kit-cell netlists without layout parasitics |
| count of 64 pulses of 3000 e- at 100 kHz after the trim search | 64 | 64 | 64 | 64 | function | extracted |
| threshold before the 64th pulse minus before EN (e-), project row R17 | -40 to 40 | -0.04 | -7.9 | 13.1 | function | extracted |
| undershoot 3 to 30 us after 3000 e- (% of peak), project row R12 | at most 1 | 0.03 | 0.03 | 0.05 | pulse | extracted |
| baseline shift with 0.35 nA leakage (mV) | at most 5 (stretch) | 0.09 | 0.26 | 0.07 | leakage | extracted |
| holder start from zero current (ms), project row | at most 100 | 20.2 | 23.9 | 15.0 | holder_start | extracted |
| holder lag, leakage 0 to 0.35 nA in 100 ms (mV), project row | at most 10 | 0.89 | 4.51 | 1.74 | holder_ramp | extracted |
| CSA loop phase margin (deg) | at least 60 | 67.3 | 67.7 | 67.5 | csa_loop | schematic with the extraction's loads |
| shaper loop phase margin (deg) | at least 60 | 75.2 | 77.6 | 72.1 | shaper_loop | schematic with the extraction's loads |
| ENC at the chosen tau over the sweep's lowest | at most 1.02, tt | 1.0159 |  |  | noise_opt | schematic with the extraction's loads |
| ENC at the chosen input width over the sweep's lowest | at most 1.02, tt | 1.0062 |  |  | noise_opt | schematic with the extraction's loads |
| SHI - IN at the operating point (mV), project row R1 | -5 to 5 | -0.60 | -0.04 | -1.03 | op | schematic with the extraction's loads |
| holder current at the operating point (nA), project row R6 | 0 to 250 | 123.3 | 46.4 | 210.9 | op | schematic with the extraction's loads |
| least Vds over saturation of 115 devices (mV), project row R15 | at least 100 | 111.5 | 109.2 | 108.3 | op | schematic with the extraction's loads |
| reset floor with no leakage (nA), project row | at least 0.1 | 0.18 | 0.39 | 0.19 | op | schematic with the extraction's loads |
| SHO - VBL with no leakage (mV), project row | -5 to 5 | -0.00 | 1.32 | -1.65 | op | schematic with the extraction's loads |
| SHO - VBL with 3 nA of leakage (mV), project row | -5 to 5 | 0.39 | 1.93 | -1.28 | op | schematic with the extraction's loads |
| bias reference 100 us after power-up (ratio) | 0.95 to 1.05 | 1.000 | 0.998 | 1.000 | startup | schematic (bias) |
| HIT within 0.1 mV of a trip point: distance from a rail (of VDD), project row R18 | at most 0.1 | 0.014 | 0.016 | 0.010 | disc | schematic (discriminator) |
| ENC of the extracted core alone, 1.3 pF, 0.35 nA, the discriminator's load (e- rms) | at most 250 | 147.0 | 130.6 | 166.1 | core_noise (signoff/hawcs_core.toml) | extracted |

The linearity bench's transient steps at most 10 ns, which reads INL up to 0.06% FS low at the fastest
crossing. At a 2.5 ns ceiling, where halving it moves INL by under 0.05% FS (the row inl_fine of
signoff/records.toml: `signoff sim signoff/records.toml linearity --corner CORNER`, commit 4e54ee1,
extracted), INL is 0.66 / 0.65 / 0.39 % FS at tt / ss_cold / ff_hot and at most 0.94% FS at the crossings.

Outside CI: the crossings of the ranges (doc/crossings.md, `make crossings`: every row met at the five
crossings, commit 4e54ee1) and review R4's ledger of IN's capacitances (doc/in_ledger.md, `make
ledger`: 1.70 fF to nodes that do not ride VDD, budget 2.8; the current extraction). The disturbance
from 10 kHz to 10 MHz (doc/supply_sweep.md, `make supply-sweep`) is still the record of commit
d07a9ea's tree (Rsh 2430 um, A2's fold at 0.25 uA), not run again since.
What is not met or not built yet is listed, with its reason, in `signoff/pending`. The review table is
doc/design_review.rst, the design's failures and their fixes doc/design-notes.md.

## Tools this project needs

- `signoff`, the sign-off command of this machine kind: it judges every row above from the benches at the
  three corners, and the drawn core's DRC, LVS and extraction. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending.
- ngspice 45 (with XSPICE and d_cosim), xschem, Magic, Icarus Verilog, Yosys, Tcl 8.6 with Tcllib, GNU
  make, ImageMagick (plots), Python with the klayout module (the layout's picture only), and the sky130A
  kit under `$PDK_ROOT`.

## Two commands

On a fresh machine of this kind, from the project's root:

    make channel     # builds netlists, logic, layout and extraction, then the whole channel at typical (function bench)
    make check       # builds everything, runs the project's tests, then `signoff run` of signoff/hawcs_core.toml and signoff/hawcs.toml

`make check` is the test command that CI (`.ci/run`) runs; it prints signoff/pending before the sign-off.

## Cost of the sign-off

Each bench's runs in the sign-off run named above, their wall times summed (every ngspice run is one
thread; the run had the 8 cores to itself):

| bench | runs | minutes |
|---|---|---|
| csa_loop | 3 | 0.8 |
| dac | 3 | 4.6 |
| disc | 3 | 15.4 |
| function | 3 | 10.5 |
| holder_ramp | 3 | 2.9 |
| holder_start | 3 | 3.0 |
| leakage | 3 | 0.3 |
| linearity | 3 | 4.1 |
| noise | 3 | 1.3 |
| noise_opt | 1 | 6.5 |
| op | 3 | 7.5 |
| power | 1 | 9.0 |
| pulse | 3 | 1.7 |
| shaper_loop | 3 | 0.7 |
| startup | 3 | 0.8 |
| supply | 3 | 3.1 |
| trim | 30 | 62.9 |

The whole `signoff run signoff/hawcs.toml` of commit 4e54ee1 took 20 min 31 s on 8 cores and 138 CPU
minutes (136.2 user, 1.6 sys), and signoff/hawcs_core.toml 64 s and 2.5 CPU minutes: over the 120 CPU
minutes that the sign-off aims at, within the 150 that CI allows. Most of it is the trim row's 30 mismatch samples (about
2.1 minutes each: a 0.85 ms search of the whole channel, then nine trials at two codes), the function bench
(three corners of a search and 64 pulses) and the discriminator's and power benches. See signoff/pending
(sign-off time).

## Layout of the repository

`xschem/` leaf cells; `spice/` levels above; `layout/` the drawn core (Magic Tcl); `benches/` ngspice decks,
the trim command bench and the Tcl measurement library (`benches/meas/`); `rtl/` the logic; `flow/`
synthesis (kit cells, and XSPICE gates for the long benches); `scripts/` netlisting, the extraction's
finger merging, the netlist writers, the records' generators and the plots; `signoff/` the configurations,
the locked limits and the pending list; `tests/` the project's tests, their cases and the planted faults;
`doc/` datasheet, design notes, review table, records and plots.

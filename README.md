# HAWCS: a photon-counting channel for silicon strip detectors in SKY130

HAWCS is a hard-macro photon-counting channel for a 2 to 20 keV X-ray silicon strip readout, in the
SkyWater SKY130 process (sky130A, 1.8 V devices only). One channel takes the holes of one p-on-n strip
(1.3 pF, 0.35 nA of leakage) and counts each photon above a trimmed threshold: a charge-sensitive
amplifier, a first-order CR-RC shaper with pole-zero cancellation and a baseline holder, a discriminator
with hysteresis, a 5-bit threshold trim DAC, a beta-multiplier bias, a test-charge capacitor, and an 8-bit
counter with a trim-search state machine. The input device and the shaping time sit at the minimum of
the equivalent noise charge (ENC) against shaping time and input width, found with ngspice `.noise`.

This is a first cut: every block is on transistors and the channel counts at all three corners in
simulation; nothing is drawn yet (see "Status").

## Block diagram

```
 strip return --||-- VDD (board)
      |
 IN --+--[CSA: lvt PMOS in, cascode on VDD, NMOS fold, follower]--CSAO--+--[Cpz || Mpz x100]--SHI--[A2]--A2O--R2--SHO--[DISC]--HIT--+
      |   Cf 18.5 fF MIM and Mf (reset, gate VGF) from IN to CSAO        |        Rsh || Csh, SHI to A2O     C2 to VDD   ^ VTHL       |
      |                                                                 |        baseline holder into SHI <- SHO vs VBL     |            |
 Ctest 9.25 fF <- two PMOS switches to VDD / VCAL <- TP                  VGF loop: Mf's Vsd from CSAO and a replica of IN   |            |
                                                                       [TDAC: VTHL = VBL + (k ITHR + Itrim) Rth, 5 bits]   |            |
 [BIAS: beta multiplier with start-up; VBP VBN VCP VCN VBL]            [LOGIC: HIT synchroniser, 8-bit counter, trim FSM] <+
                                                                        CLK RST_N EN TRIM_START TRIM_LOAD TRIM_IN -> COUNT TRIM BUSY TP
```

Leaf cells (xschem, `xschem/`): hawcs_csa, hawcs_rpz (reset, pole-zero pair, VGF loop), hawcs_shaper
(A2, CR-RC, baseline holder), hawcs_disc, hawcs_tdac, hawcs_bias, hawcs_inj. Levels above (SPICE,
`spice/`): hawcs_core (csa + rpz + shaper), hawcs_afe (the analog front end), hawcs_channel (front end and
logic). Logic: `rtl/hawcs_logic.sv`.

## Results

Schematic figures from `signoff sim signoff/hawcs.toml BENCH --corner C` on 2026-12-23 (ngspice 45,
sky130A combined models; corners tt 1.8 V 27 C; ss_cold ss 1.71 V -20 C, high R and C; ff_hot ff 1.89 V
70 C, low R and C). No figure is from an extracted layout or from the model yet. The sign-off run in CI
repeats every figure; its table is build/signoff/hawcs/spec/table.md.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| ENC, 1.3 pF and 0.35 nA with shot noise (e- rms) | at most 250 (170 stretch at tt) | 168.1 | 145.6 | 190.8 | noise |
| peaking time, 3000 e- (us) | 0.7 to 1.4 | 1.048 | 1.218 | 0.920 | pulse |
| INL 500 to 6000 e- (% FS) | at most 2 | 0.55 | 0.59 | 0.69 | linearity |
| largest trim step (e-) | at most 100 | 51.4 | 58.4 | 45.4 | dac |
| supply disturbance, 20 mVpp 1 MHz (e- peak) | at most 150 | 115.5 | 114.4 | 124.5 | supply |
| power, counting 3000 e- at 100 kHz (uW) | at most 70, tt | 44.9 | | | power |
| count of 64 pulses, 3000 e-, 100 kHz, after the search | 64 | 64 | FN_SS | FN_FF | function |
| CSA loop phase margin (deg) | at least 60 | 73.8 | 75.5 | 73.8 | csa_loop |
| shaper loop phase margin (deg) | at least 60 | 76.4 | 77.3 | 75.2 | shaper_loop |
| bias start-up, reference after 100 us (ratio) | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | startup |
| baseline shift, 0.35 nA leakage (mV) | at most 5 (stretch) | 0.43 | 0.48 | 0.53 | leakage |
| ENC at the chosen tau over the sweep's lowest | at most 1.02, tt | NOPT_TAU | | | noise_opt |
| ENC at the chosen width over the sweep's lowest | at most 1.02, tt | NOPT_W | | | noise_opt |
| trimmed threshold dispersion (e- sigma, 30 samples) | at most 40, tt | THR_SIGMA | | | trim |
| SHI - IN at the operating point (mV), project row | -5 to 5 | -0.67 | -4.38 | 3.38 | op |
| holder current at the operating point (nA), project row | 0 to 250 | 129.0 | 62.6 | 203.1 | op |
| holder start from zero current (ms), project row | at most 100 | 38.8 | 10.7 | 67.7 | holder_start |
| holder lag, leakage ramp 0 to 0.35 nA in 100 ms (mV), project row | at most 10 | 4.8 | 2.7 | 5.5 | holder_ramp |

What is not met or not built yet is listed, with its reason, in `signoff/pending`.

## Tools this project needs

- `signoff`, the sign-off command of this machine kind: it judges every row above from the benches at the
  three corners. Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
  that all that failed stands in signoff/pending.
- ngspice 45 (with d_cosim), xschem, Icarus Verilog, Yosys, Tcl 8.6, GNU make, ImageMagick (plots), and
  the sky130A kit under `$PDK_ROOT`.

## Two commands

On a fresh machine of this kind, from the project's root:

    make channel     # builds netlists and logic, then runs the whole channel at typical (function bench)
    make check       # builds everything, runs the measurement tests, then `signoff run signoff/hawcs.toml`

`make check` is the test command that CI (`.ci/run`) runs; it prints signoff/pending before the sign-off.

## Layout of the repository

`xschem/` leaf cells; `spice/` levels above; `benches/` ngspice decks, the trim command bench and the
Tcl measurement scripts (`benches/meas/`); `rtl/` the logic; `flow/` synthesis; `scripts/` netlisting,
the synthesised-netlist writer and the datasheet plots; `signoff/` the configuration, the locked limits
and the pending list; `tests/` the measurement tests, their cases and the planted faults; `docs/`
datasheet, design notes, review table and plots.

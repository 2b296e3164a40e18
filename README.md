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

Schematic figures from the sign-off run `signoff run signoff/hawcs.toml` that `.ci/run` made in a clean
clone with an empty HOME on 2026-12-23 (commit 7c230bb, in a sibling clone beside ../shared; verdict SIGNOFF OPEN, lock
passed, every built row met; 2620 s on 8 cores). ngspice 45, sky130A combined models; corners tt 1.8 V 27 C; ss_cold ss 1.71 V -20 C,
high R and C; ff_hot ff 1.89 V 70 C, low R and C. No figure is from an extracted layout or from the
model yet. A new sign-off run writes its table to build/signoff/hawcs/spec/table.md.

| row | limit | tt | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|
| ENC, 1.3 pF and 0.35 nA with shot noise (e- rms) | at most 250 (170 stretch at tt) | 163.2 | 141.9 | 183.9 | noise | schematic, sign-off run of 7c230bb |
| peaking time, 3000 e- (us) | 0.7 to 1.4 | 1.027 | 1.202 | 0.899 | pulse | schematic, sign-off run of 7c230bb |
| INL 500 to 6000 e- (% FS) | at most 2 | 0.57 | 0.60 | 0.64 | linearity | schematic, sign-off run of 7c230bb |
| largest trim step (e-) | at most 100 | 51.7 | 58.5 | 45.8 | dac | schematic, sign-off run of 7c230bb |
| trimmed threshold dispersion (e- sigma, 30 mismatch samples, noiseless) | at most 40, tt | 20.8 | | | trim | schematic, sign-off run of 7c230bb |
| the same at code 16 before the search (e- sigma), reported | (500, stretch) | 157.0 | | | trim | schematic, sign-off run of 7c230bb |
| supply disturbance, 20 mVpp 1 MHz (e- peak) | at most 150 | 116.8 | 121.7 | 124.4 | supply | schematic, sign-off run of 7c230bb |
| power, counting 3000 e- at 100 kHz, logic on kit cells (uW) | at most 70, tt | 44.8 | | | power | schematic, sign-off run of 7c230bb |
| count of 64 pulses, 3000 e-, 100 kHz, after the search | 64 | 64 | 64 | 64 | function | schematic, sign-off run of 7c230bb |
| CSA loop phase margin (deg) | at least 60 | 74.9 | 75.9 | 75.0 | csa_loop | schematic, sign-off run of 7c230bb |
| shaper loop phase margin (deg) | at least 60 | 75.6 | 76.9 | 74.6 | shaper_loop | schematic, sign-off run of 7c230bb |
| bias start-up, reference after 100 us (ratio) | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | startup | schematic, sign-off run of 7c230bb |
| baseline shift, 0.35 nA leakage (mV) | at most 5 (stretch) | 0.39 | 0.44 | 0.48 | leakage | schematic, sign-off run of 7c230bb |
| ENC at the chosen tau over the sweep's lowest | at most 1.02, tt | 1.008 | | | noise_opt | schematic, sign-off run of 7c230bb |
| ENC at the chosen width over the sweep's lowest | at most 1.02, tt | 1.001 | | | noise_opt | schematic, sign-off run of 7c230bb |
| SHI - IN at the operating point (mV), project row | -5 to 5 | -0.77 | -4.16 | 2.91 | op | schematic, sign-off run of 7c230bb |
| holder current at the operating point (nA), project row | 0 to 250 | 133.4 | 66.3 | 208.3 | op | schematic, sign-off run of 7c230bb |
| holder start from zero current (ms), project row | at most 100 | 39.1 | 10.8 | 69.8 | holder_start | schematic, sign-off run of 7c230bb |
| holder lag, leakage ramp 0 to 0.35 nA in 100 ms (mV), project row | at most 10 | 4.8 | 2.6 | 5.3 | holder_ramp | schematic, sign-off run of 7c230bb |

The noise-optimal point: input device lvt PMOS W = 160 um, L = 1 um at 6.25 uA, shaping at its design
value (tau scale 1.0). The width sweep's lowest ENC is at 176 um (162.97 e-, against 163.17 at 160); the
tau sweep's at 1.2 (161.83 e-), which would put the ss_cold peaking time at about 1.44 us, over the
1.4 us limit, so the design keeps 1.0 (bench noise_opt, same run).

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
It took 2620 s (44 minutes) on 8 cores in the run above, over the 30 minutes that CI aims at: most of it is
the trim row's 30 mismatch samples, each a trim search of 0.85 ms of the whole channel with its 5 MHz
clock (about 6 minutes a sample). The datasheet's plots come from `make plots` after a sign-off run.

## Layout of the repository

`xschem/` leaf cells; `spice/` levels above; `benches/` ngspice decks, the trim command bench and the
Tcl measurement scripts (`benches/meas/`); `rtl/` the logic; `flow/` synthesis; `scripts/` netlisting,
the synthesised-netlist writer and the datasheet plots; `signoff/` the configuration, the locked limits
and the pending list; `tests/` the measurement tests, their cases and the planted faults; `docs/`
datasheet, design notes, review table and plots.

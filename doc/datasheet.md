# HAWCS datasheet

One photon-counting channel for a p-on-n silicon strip (1.3 pF, 0.35 nA), 2 to 20 keV (552 to 5525 e-
at 3.62 eV a pair), SKY130 (sky130A), 1.8 V devices only.

The electrical characteristics below are from the drawn core extracted (Magic, capacitance only) with
the other blocks as schematics, each with its bench. The curves and the procedure further down are still
those of the first cut (sign-off run of 7c230bb, schematic), as their captions say; the reference manual
with the tester's procedure and its plots for this design comes with the model (signoff/pending).
Board requirement: the strip's return filtered to VDD with a time constant of 10 ms or more (bench
supply; review R13).

## Operating conditions

| item | value |
|---|---|
| supply VDD (analog and logic) | 1.71 to 1.89 V |
| temperature | -20 to 70 C |
| corners simulated | tt (1.8 V, 27 C); ss_cold (ss, 1.71 V, -20 C, high R and C); ff_hot (ff, 1.89 V, 70 C, low R and C) |
| ITHR (sunk by the channel) | 220 nA nominal (the trim and function benches), linear to 500 nA |
| VCAL | VDD - Q*e/Ctest; Ctest = 9.25 fF at tt (7.75 fF area and 1.50 fF perimeter of the 2 x 2 um MIM, from the kit's model), so 1500 e- is VDD - 26.0 mV |
| CLK | 5 MHz nominal |

## Ports

| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | one supply for analog and logic |
| IN | analog in | strip input (holes flow in); its wiring is shielded to VDD |
| ITHR | analog in | global threshold current |
| VCAL | analog in | test level just below VDD |
| CLK, RST_N | in | clock; asynchronous reset (TRIM to 16, COUNT to 0) |
| EN | in | count enable; counting needs EN high and BUSY low; COUNT clears on EN's rising edge |
| TRIM_START, TRIM_LOAD, TRIM_IN[4:0] | in | start the trim search; load a stored code |
| COUNT[7:0], TRIM[4:0], BUSY | out | counter (saturates at 255), trim code, search running |
| SHO, VTHL | analog out | monitors: shaper output and local threshold (high impedance) |

## Electrical characteristics

From `signoff run signoff/hawcs.toml` and `signoff run signoff/hawcs_core.toml` of commit 4e54ee1,
2026-12-25 (the drawn core extracted unless the last column says schematic; see README.md):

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

The trim search's codes and the thresholds of the 30 mismatch samples are in that run's trim records;
the dispersion after the search is 18.3 e- sigma (row 40). The INL figures come from a transient
stepped at most 10 ns; at 2.5 ns (row inl_fine of signoff/records.toml, same commit, extracted) they are
0.66 / 0.65 / 0.39 % FS at tt / ss_cold / ff_hot, and at most 0.94% FS at the crossings of
doc/crossings.md. ENC is an estimate from .noise with the
strip's and the reset's shot noise at 2qIL each (bench noise).

## Curves

Made by scripts/plot.tcl (`make plots`) from the records of the sign-off run above.

![pulse](img/pulse.png)

SHO for 3000 e- from the strip model at the three corners (bench pulse, sign-off run of 2026-12-23, schematic).

![noise](img/noise.png)

Output noise density at SHO with the strip on the input (bench noise, `.noise`, same run, schematic).

![trim](img/trim_dac.png)

Threshold against trim code, VTHL - VBL in electrons of each corner (bench dac, ITHR 100 nA, same run, schematic).

![holder](img/holder.png)

SHO - VBL from zero holder current (bench holder_start, same run, schematic): the channel's settling after power-up.

## Power-up

After VDD rises, the bias starts within microseconds (bench startup), but the baseline holder starts
with no current and pulls SHO back to VBL at a limited rate: allow 100 ms (70 ms at ff_hot in the
schematic) before a search or an exposure. HIT may be high during that time; the logic counts nothing
unless EN is high.

## Tester's trim procedure

1. Power up; hold RST_N low for at least 1 us (TRIM resets to 16, COUNT to 0), run CLK at 5 MHz, set
   ITHR to 220 nA (the operating conditions' value) and keep EN low. Wait 100 ms (see Power-up).
2. Release RST_N. Set VCAL to VDD - Qthr*e/Ctest for the wanted threshold Qthr (1500 e-: VDD - 26.0 mV
   with the nominal 9.25 fF; the MIM capacitor's process spread enters here directly, so calibrate Ctest
   per wafer if the absolute threshold matters).
3. Raise TRIM_START for at least two clock periods. BUSY goes high. The search sets each of the five
   code bits from the top; for each it runs eight test periods (plate to VCAL, 15 us, plate to VDD, 5 us
   count window) and keeps the bit if at least four counted. BUSY falls about 810 us after the start,
   with the plate back at VDD and COUNT cleared.
4. Read TRIM[4:0].
5. Repeat steps 3 and 4 four to eight times and store the rounded mean of the codes: with ENC of
   140 to 185 e-, one search spreads by about 60 to 68 e- (review R9), more than the 40 e- the
   trimmed dispersion allows. The CI figure of dispersion is noiseless and does not show this spread.
6. For each exposure: put the stored code on TRIM_IN[4:0] and pulse TRIM_LOAD (while BUSY is low; the
   code is kept until the next reset or search), leave VCAL where it is (the plate stays at VDD), raise EN
   (COUNT clears on its rising edge), lower EN at the end and read COUNT[7:0]. A second exposure needs only
   EN again; the loaded code stays.

## Known limits of this cut

- The curves and the procedure's figures above are the first cut's (schematic).
- The real-number model, the logic bench and reset test, and the logic's OpenROAD flow are not built.
- The list of what is unmet or unbuilt, with reasons, is signoff/pending.

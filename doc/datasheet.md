# HAWCS datasheet (first cut, schematic)

One photon-counting channel for a p-on-n silicon strip (1.3 pF, 0.35 nA), 2 to 20 keV (552 to 5525 e-
at 3.62 eV a pair), SKY130 (sky130A), 1.8 V devices only.

Every figure here is from a **schematic** simulation: ngspice 45 with the sky130A combined models, the
cells netlisted from xschem, junction areas on every device and estimated wire loads. Each names its
bench; all come from one sign-off run, `signoff run signoff/hawcs.toml` as `.ci/run` made it in a clean
clone on 2026-12-23 (commit 7c230bb, verdict SIGNOFF OPEN: every built row met, the unbuilt parts
pending). No figure is from an extracted layout, and the real-number model is not built yet. Transient
devices in ngspice are silent: ENC is an estimate from `.noise`, and the trimmed threshold dispersion is a
noiseless mismatch run.

## Operating conditions

| item | value |
|---|---|
| supply VDD (analog and logic) | 1.71 to 1.89 V |
| temperature | -20 to 70 C |
| corners simulated | tt (1.8 V, 27 C); ss_cold (ss, 1.71 V, -20 C, high R and C); ff_hot (ff, 1.89 V, 70 C, low R and C) |
| ITHR (sunk by the channel) | 100 nA nominal (code 16 then sits near 1500 e- at tt), linear to 500 nA |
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

## Electrical characteristics (schematic)

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| gain at SHO (uV/e-) | 23.0 | 20.0 | 25.8 | | pulse |
| peaking time, 3000 e- (us) | 1.027 | 1.202 | 0.899 | 0.7 to 1.4 | pulse |
| ENC, strip and its 2qIL on the input (e- rms) | 163.2 | 141.9 | 183.9 | 250; 170 at tt (stretch) | noise |
| INL, 500 to 6000 e- (% FS) | 0.57 | 0.60 | 0.64 | 2 | linearity |
| 6000 e- peak (mV) | 133.6 | 116.1 | 150.3 | | linearity |
| VTHL - VBL over the gain at trim code 16, ITHR 100 nA (e-) | 1203 | 1430 | 1020 | | dac |
| trim range, code 0 to 31, same measure (e-) | 1598 | 1810 | 1418 | | dac |
| largest trim step (e-) | 51.7 | 58.5 | 45.8 | 100 | dac |
| supply disturbance, 20 mVpp square at 1 MHz (e- peak) | 116.8 | 121.7 | 124.4 | 150 | supply |
| count of 64 pulses of 3000 e- at 100 kHz after the search | 64 | 64 | 64 | 64 | function |
| trim code found by the search (nominal sample) | 16 | 16 | 15 | | function |
| power, counting 3000 e- at 100 kHz, logic on kit cells (uW) | 44.8 | | | 70 | power |
| CSA loop phase margin (deg) / crossover (MHz) | 74.9 / 1.11 | 75.9 / 1.11 | 75.0 / 1.12 | 60 | csa_loop |
| shaper loop phase margin (deg) / crossover (MHz) | 75.6 / 0.90 | 76.9 / 0.86 | 74.6 / 0.95 | 60 | shaper_loop |
| bias reference 100 us after a 10 us or 1 ms VDD ramp (ratio) | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 | startup |
| baseline shift with 0.35 nA leakage (mV) | 0.39 | 0.44 | 0.48 | 5 (stretch) | leakage |
| SHI - IN at the operating point (mV) | -0.77 | -4.16 | 2.91 | -5 to 5 | op |
| SHO - VBL at the operating point (mV) | -4.36 | -2.20 | -4.81 | | op |
| baseline holder current (nA) | 133.4 | 66.3 | 208.3 | 0 to 250 | op |
| quiescent supply current, analog (uA) | 22.2 | 19.7 | 25.5 | | op |
| settling from zero holder current (ms) | 39.1 | 10.8 | 69.8 | 100 | holder_start |
| SHO lag under a 0 to 0.35 nA leakage ramp in 100 ms (mV) | 4.8 | 2.6 | 5.3 | 10 | holder_ramp |

The discriminator's 50% point lies about 290 e- above VTHL - VBL over the gain (SHO's baseline sits a few
mV under VBL, and the discriminator needs overdrive): at tt the 30 mismatch samples of bench trim put the
50% point at code 16 at 1489 e- on average.

Noise-optimal point (bench noise_opt, tt): input lvt PMOS W = 160 um, L = 1 um, 6.25 uA. ENC over the
width sweep at fixed current and length: 169.2, 166.0, 164.9, 163.3, **163.2**, 163.0, 164.2, 165.7,
167.4 e- at 96 to 224 um in steps of 16 um (chosen point over the lowest: 1.001). Over the shaping-time
sweep (both shaping resistors scaled): 171.3, 167.4, 165.1, 163.2, **163.2**, 162.2, 161.8, 162.0,
162.3 e- at 0.6 to 1.4 (1.008). The flat minimum past 1.0 is not taken: at 1.2 the peaking time at
ss_cold would be about 1.44 us, over the 1.4 us limit.

Threshold after trim (bench trim, tt, 30 mismatch samples with fixed seeds, noiseless transients; the
search by the RTL in d_cosim, the 50% point from the strip model's charge): 20.8 e- sigma (limit 40),
1406 to 1495 e-, mean 1467 e- (the search keeps a bit while the threshold is still under the test charge,
so it lands up to one step low). Before the search, at code 16: 157.0 e- sigma, mean 1489 e-. Codes found:
8 to 20, mean 15.6. Test plate swing 27.4 mV on average for VCAL 26.0 mV under VDD.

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
   ITHR (100 nA nominal) and keep EN low. Wait 100 ms (see Power-up).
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

- Nothing is drawn: ENC and every other figure are from the schematic.
- The real-number model, the logic bench and reset test, and the logic's OpenROAD flow are not built.
- The list of what is unmet or unbuilt, with reasons, is signoff/pending.

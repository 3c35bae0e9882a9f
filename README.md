# pha

pha is a dual-range pulse-height front end for IHP SG13G2 at 3.3 V. It takes the anode charge of a photomultiplier on one pad, from 0.1 to 1000 MIP (0.064 to 640 pC at 0.64 pC per MIP), and hands a mixed-signal microcontroller one held voltage per event together with the range it was taken in. The charge lands on an external 680 pF capacitor and is split by a matched array of 43 kOhm rhigh units into two virtual grounds: 100/101 into the high-gain (HG) charge amplifier and 1/101 into the low-gain (LG) one. Above the HG full scale of 10 MIP an overload clamp, driven from the HG amplifier's output, carries the overflow into the HG virtual ground, so the split holds for every pulse. Both channels shape to a peak near 2.85 us and are held by a sequencer clocked by the microcontroller. A latched comparator picks the range from the held HG voltage.

The design uses only sg13_hv MOS, rhigh, rppd (the shaping pole) and cap_cmim. Every block is a hand-written SPICE subcircuit in `spice/`, the sequencer is synthesisable SystemVerilog in `rtl/`, and every figure below comes from ngspice on transistors, with the sequencer RTL co-simulated in Icarus through d_cosim where the whole circuit runs.

## Block diagram

    pad ─┬─ R_H 4.3k ─ VGH ─ pha_hgcore (CSA, clamp, Cf/Rf) ─ pha_gain x3.9 ─ pha_th ─┐
   680p  └─ R_L 430k ─ VGL ─ pha_csa_lg (CSA, Cf/Rf, buffer) ─────────────── pha_th ─┤
                                                 held HG ─ pha_cmp ─ range ─ pha_mux ─ aout ─ ADC
    pha_bias ─ currents to every block        pha_vref ─ VCM (quiet), VCMG (buffered)
    pha_seq (1.2 V) ─ pha_lsup ─ hold, strobe, sel        pha_cmp ─ pha_lsdn ─ pha_seq

| cell | contents |
|---|---|
| pha_bias | threshold-referenced self-biased current source on rhigh, with start-up; seven 10 uA outputs |
| pha_vref | VCM = 1.40 V from the bias current, filtered by 10 MOhm and 34 pF; pha_buf copy as VCMG |
| pha_hgcore | split array (20 units and two dummies), complementary current-reuse folded-cascode CSA, Cf_H = 6.2 pF, Rf_H = 226 kOhm, overload clamp and its driver |
| pha_csa_lg | PMOS-input folded-cascode CSA, Cf_L = 1.55 pF, Rf_L = 904 kOhm, pha_buf output stage |
| pha_gain | two-stage Miller non-inverting stage, gain 3.9, R1 returned to VCMG |
| pha_buf | two-stage Miller unity buffer, NMOS input |
| pha_hold, pha_th | 68 kOhm rppd pole, transmission gate with dummies, 10.1 pF cmim; pha_th adds pha_buf |
| pha_cmp | preamplifier, StrongARM latch and NOR latch |
| pha_mux | two transmission gates onto aout |
| pha_lsup, pha_lsdn | level shifters between 1.2 V logic and 3.3 V |
| pha_seq | sequencer (rtl/pha_seq.sv) |
| pha_analog, pha_top | parents: every analog block, and the whole IP with the sequencer |

## Results at typical

Figures are on the schematic at tt (tt, 3.3 V, 27 C) from the CI run of this revision (`signoff run signoff/pha.toml`), bench named; the other two corners are given where the row holds at every corner. Mismatch rows are the worst of 8 samples. The limit column gives the specification's limit, or the architecture's budget for a row of the project's own.

| figure | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| whole-circuit error, five pulses (function_typ) | at most 1 of allowed | 0.46 | 0.35 | 0.44 | signoff run, chain |
| readings of 0.1, 1, 5, 50, 900 MIP | | 0.1004, 1.000, 5.009, 50.36, 912.4 MIP | 0.1005, 1.004, 5.017, 50.00, 909.4 | 0.0999, 1.003, 4.992, 50.62, 912.0 | signoff run, chain |
| pulses in the wrong range, 8 samples | 0 | 0 | 0 | 0 | signoff run, chain |
| worst error with mismatch, 8 samples (accuracy) | at most 1 | 1.14 (sample 4) | 0.97 | 1.21 (sample 4) | signoff run, chain, unmet |
| HG INL, 0.1 to 10 MIP | at most 1 % FS | 0.050 | 0.023 | 0.238 | signoff run, linearity |
| LG INL, 10 to 1000 MIP | at most 1.5 % FS | 0.307 | 0.332 | 0.338 | signoff run, linearity |
| LG gain at 30 MIP against 12 MIP | | -0.22 % | +0.35 % | -0.77 % | signoff run, linearity |
| HG noise, .noise estimate referred to the peak | at most 6.4 fC (stretch 4.0) | 3.74 | 3.26 | 4.23 | signoff run, noise |
| peaking time at the HG hold capacitor | 1.8 to 4.2 us | 2.89 | 4.12 | 1.97 | signoff run, peaking |
| hold droop over 20 us at 85 C with the ADC load | at most 1 mV | 0.010 | 0.006 | 0.017 | signoff run, droop |
| supply current over one acquisition | at most 1.5 mA | 1.449 | | | signoff run, supply |
| input resistance at vgh, 10 Hz to 100 kHz | below 86 ohm | 83.7 | 89.7 | 75.3 | signoff run, impedance, unmet |
| vgh deviation at 1000 MIP, peak / 3 us later | within 10 mV | 216 / 0.12 | 196 / 0.09 | 244 / 0.16 | signoff run, clamp, peak unmet |
| mean vgh excursion over 3 us, 50 MIP | under 1 mV | 0.19 | 0.17 | 0.22 | signoff run, chain |
| mean vgh excursion over 3 us, 900 MIP | under 10 mV | 10.2 | 14.3 | 8.1 | signoff run, chain, unmet |
| typical range ratio (HG over LG gain) | | 97.45 | | | make range-ratio |

The range ratio is a design constant measured at tt from a clamped 100 MIP pulse in manual low gain against the 1 MIP high-gain gain, and committed in benches/range_ratio.json. Every reading is scaled by its own corner's 1 MIP gain and by that constant.

![chain bench at tt](doc/chain_tt.png)

The waveforms of the chain bench at tt (`make chain-plot`): the pad falls with each charge and recovers with its 2.9 us time constant, vgh holds within 1 mV at 50 MIP but dips by 0.18 V for about 100 ns on the 900 MIP edge, outh clamps near +0.35 V above 10 MIP while the gain stage saturates, the held outputs stay flat from the hold to the release, and the ADC capacitor charges from 0 V to the held value once valid rises.

## Running it

Two commands, from the project's root:

    make chain      # the whole circuit at typical, with its five readings
    make test       # the tests of the measurement code

`make chain` runs the chain bench at tt: pha_top with the sequencer RTL, two baselines, a 1 MIP calibration and pulses of 0.1, 1, 5, 50 and 900 MIP, and prints each reading in MIP (`read_p5_mip` and so on), `error_ratio` and `range_errors`. CI runs `bash .ci/run`, which installs pytest, runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

`signoff` is a required tool: it supplies the kit's corner headers and mismatch, runs every bench at the corners of signoff/pha.limits.toml and judges each figure. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. While items stay in signoff/pending the verdict is `SIGNOFF OPEN`.

Other targets: `make rtl` compiles the sequencer for d_cosim, `make stimulus` regenerates the acquisition stimulus (benches/*_stim.inc and *_schedule.json, written by benches/stimulus.py), and `make range-ratio` measures the typical range ratio into benches/range_ratio.json.

## Pins

| pin | kind | level | use |
|---|---|---|---|
| pad | analog in | 1.40 V quiescent, down to 0.46 V at 1000 MIP | anode node with the external 680 pF |
| aout | analog out | 1.40 V baseline to 2.30 V at full scale | to the ADC, 10 pF sampling load |
| vth | analog in | 2.12 V at typical | range threshold |
| clk | 1.2 V in | 32 MHz | sequencer clock, may stop between acquisitions |
| rst_n | 1.2 V in | low active | sequencer reset |
| trig | 1.2 V in | high during an acquisition | starts the count, and its fall releases the hold |
| manual, man_range | 1.2 V in | | manual range for baselines and calibration |
| range | 1.2 V out | 1 = low gain on aout | latched range |
| valid | 1.2 V out | | aout is held and settled |
| vdd, vdd_dig, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V | |

## Sequence

trig passes two synchronising flip-flops, and the count includes them. The microcontroller starts its ADC conversion on the rise of valid.

| clk count after trig | action |
|---|---|
| 0 | trig seen, both track-and-holds track |
| 86 | hold (2.69 us) |
| 94 | strobe the comparator |
| 95 | latch range (auto, or man_range in manual mode) and drive sel |
| 127 | assert valid, 1 us after sel so that aout has settled into the ADC load |
| trig low | clear valid, release hold, return to idle |

## Benches

| bench | what it runs | figures |
|---|---|---|
| chain | pha_top with the sequencer, eight acquisitions in one transient, each charge at another clk phase | error_ratio, range_errors, read_*_mip, vgh_mean_50_mv, vgh_mean_900_mv |
| range_ratio | baselines, 1 MIP in manual HG and 100 MIP in manual LG | range_ratio |
| linearity | pha_analog, 19 charges from 0 to 1000 MIP, held outputs | inl_hg_pct_fs, inl_lg_pct_fs, lg_gain_12/30_mv_per_mip |
| noise | .noise at the HG hold capacitor in track mode, referred to the peak of a 1 MIP pulse | enc_fc, with each device's share |
| peaking | 5 MIP into the HG channel, hold capacitor in track mode | tp_us |
| droop | 9 MIP (HG) and 900 MIP (LG) held 20 us at 85 C, aout read by the ADC load at both ends | droop_mv |
| supply | pha_top over one 1 MIP acquisition | idd_ma |
| impedance | AC at vgh with the bias, reference, LG amplifier and gain stage | zin_*_ohm |
| clamp | 900 and 1000 MIP into the HG core | vgh_peak_mv, vgh_settled_mv, vgh_mean_mv, outh_max_v, iclamp_max_ua |

Charge is fed as a current pulse of 5 ns rise into the 680 pF, the logic pins through 50 Ohm with 1 ns edges, vth through 5 kOhm. The ADC load is 10 pF reset to 0 V while valid is low and charged through 1 kOhm when it rises. Every bench uses `.options rshunt=1e13` because the comparator's latch tail floats while strobe is low and leaves the operating point singular.

## Run time of the chain bench

R7 of the review asks for one chain run within 150 s on one thread while eight run at once. Nine chain runs at slow_cold (nominal and 8 mismatch samples) were run with `signoff sim signoff/pha.toml chain --corner slow_cold -j 8` on 8 cores, and each wrote ngspice's own counts (`rusage`) to usage.txt in its run folder:

| run | accepted time points | transient iterations | analysis time |
|---|---|---|---|
| nominal | 35,529 | 98,704 | 118.6 s |
| samples 1 to 8 | 35,492 to 35,529 | 98,143 to 98,555 | 136.0 to 158.1 s |

One of the nine (sample 2, 158 s) is over the 150 s aim. The whole sign-off run in CI took 9.5 minutes on 8 cores, of which the spec check took 567 s.

## Status

This is a first cut on the schematic at all three corners. The rows not met and the parts not built yet are listed in signoff/pending with their reasons; the review of the plan and of the first cut is in doc/design_review.rst, and the design failures met on the way are in doc/failures.rst.

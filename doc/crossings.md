# Crossings

The sign-off corners pair slow devices with cold, low supply and high R and C, and fast devices
with hot, high supply and low R and C. Since commit aacc03c the fast, hot, high R and C crossing is
a sign-off corner of its own (ff_high_rc), because no band reached 2.50 GHz there before. We ran
each block's shortest bench once at the other crossings that the specification's ranges allow, and
at ff_high_rc as well so that the record is whole, with `make crossings JOBS=6` on the circuit of
commit aacc03c (run from its working tree before the commit, whose netlists differed only in
comments): the PTAT tail, C1 and C2 at 0.41 and 1.22 pF, the inductor's loss following
temperature, the duty corrector, the core extracted with merged fingers and the other blocks on
their schematics. Each crossing runs on the band that covers there, chosen from the eight
frequencies that tune prints. Where two bands cover, the one with the wider margin is taken.

| Crossing | Run | Band |
|---|---|---|
| ss, 100 C, 1.62 V, high R and C | ss_cold at temp 100 | 0 |
| ff, 0 C, 1.98 V, low R and C | ff_hot at temp 0 | 0 |
| ff, 100 C, 1.62 V, low R and C | ff_hot at vdd 1.62 | 0 |
| ss, 0 C, 1.62 V, low R and C | ss_low_rc (sweeps/sweeps.toml) | 2 |
| ff, 100 C, 1.98 V, high R and C | ff_high_rc (a sign-off corner) | 0 |

## Results

| Crossing | tune f_lo / f_hi (GHz), room at the top | top f (GHz), swing, tank amplitude | startup t90 | stress vmax |
|---|---|---|---|---|
| ss, 100 C, 1.62 V | 2.224 / 2.633, 250 fF | 2.435, 91.9 %, 0.47 V | 12.0 ns | 1.767 V |
| ff, 0 C, 1.98 V | 2.256 / 2.648, 275 fF | 2.476, 93.5 %, 0.60 V | 7.5 ns | 1.873 V |
| ff, 100 C, 1.62 V | 2.228 / 2.588, 169 fF | 2.402, 92.0 %, 0.46 V | 10.8 ns | 1.752 V |
| ss, low R and C | 2.234 / 2.610, 209 fF | 2.453, 92.5 %, 0.64 V | 8.4 ns | 1.935 V |
| ff, high R and C | 2.181 / 2.562, 122 fF | 2.361, 91.5 %, 0.35 V | 14.9 ns | 1.694 V |

| Crossing | each sink (mA) | core margin | tail loop PM / GM | tail start-up | regloop PM / GM | selfbias |
|---|---|---|---|---|---|---|
| ss, 100 C, 1.62 V | 2.018, 2.023 | 1.559 | 81.7 deg / 28.6 dB | 1.000 | 85.8 deg / 27.8 dB | 1.000 |
| ff, 0 C, 1.98 V | 2.158, 2.162 | 2.274 | 81.2 deg / 27.9 dB | 1.000 | 67.6 deg / 17.4 dB | 1.000 |
| ff, 100 C, 1.62 V | 2.652, 2.653 | 1.518 | 81.6 deg / 25.8 dB | 1.000 | 85.9 deg / 28.7 dB | 1.000 |
| ss, low R and C | 2.177, 2.177 | 2.040 | 83.7 deg / 30.2 dB | 1.000 | 79.4 deg / 22.9 dB | 1.000 |
| ff, high R and C | 1.989, 1.990 | 1.334 | 82.8 deg / 26.9 dB | 1.000 | 78.3 deg / 21.1 dB | 1.000 |

The core's margin is bench core of the vco_core configuration (sweeps/core_sweeps.toml), on the
tail's own current, worst of Vtune 0.2, 0.7 and 1.2 V, on code 0 at the hot crossings and on the
covering band elsewhere. At tt and 100 C on code 0 it reads 1.575 on 2.29 mA. The tail loop and
start-up at the ss, 100 C crossing ran on code 1, as they do not depend on the band.

The phase-noise bench ran at ff with high R and C, where the core's margin is least. It reads
-117.5 dBc/Hz at 1 MHz (worst of Vtune 0.2, 0.7 and 1.2 V, an estimate from .noise), a figure of
merit of -176.2 dBc/Hz, a tank amplitude of 0.28 V at Vtune 0.2 V and 0.35 V at 0.7 V, and
4.8 MHz/V from a fast vreg step.

## What the crossings show

- Every band top keeps at least 60 fF of room. At ff with high R and C code 0 now reaches
  2.562 GHz with 122 fF of room, where the 1.8 mA circuit of commit 28c4f24 read 2.4925 GHz, 15 fF
  short. C1 and C2 lost 30 percent at the same ratio, and the tail's current there is 1.99 mA.
- The core's margin is least at ff with high R and C, 1.334 at Vtune 0.2 V, where the hot
  inductor and the high capacitance meet, and not at ss, 100 C with high R and C (1.559), where the
  tail's current is about the same. The fast devices give less gm at the same current.
- The largest device voltage is 1.935 V at ss, 0 C with low R and C, across a b varactor on code
  0, where the PTAT tail gives 2.18 mA and the cold inductor the largest swing. The b varactors'
  bias sits at 13/14 of vreg for this.
- The lowest code still reaches 2.30 GHz at Vtune 0.2 V at every crossing, with 44 MHz or more to
  spare (ff, 0 C, 2.256 GHz).
- The band that covers still moves with temperature and with the passives, so the PLL's
  band-select must choose the code at power-up. Code 0 covers at every crossing but ss with low R
  and C, where code 2 has the wider margin.
- Both feedback loops of the bias, the regulator and the tail's reference, hold their margins at
  every crossing, and both self-biased blocks start.

function_typical is a row at tt alone, so its figure at the crossings (2.361 to 2.476 GHz at
Vtune 0.7 V) is recorded and not judged. No block stopped working at any crossing.

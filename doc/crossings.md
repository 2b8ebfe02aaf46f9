# Crossings

The sign-off corners pair slow devices with cold, low supply and high R and C, and fast devices
with hot, high supply and low R and C. We ran each block's shortest bench once at the other
crossings that the specification's ranges allow, with `make crossings JOBS=8` on commit 86c00d6:
1.8 mA sinks, the inductor's loss following temperature, the duty corrector, the core extracted
with merged fingers and the other blocks on their schematics. Each crossing runs on the band that
covers there, chosen from the eight frequencies that tune prints. Where two bands cover, the one
with the wider margin is taken.

| Crossing | Run | Band |
|---|---|---|
| ss, 100 C, 1.62 V, high R and C | ss_cold at temp 100 | 0 |
| ff, 0 C, 1.98 V, low R and C | ff_hot at temp 0 | 0 |
| ff, 100 C, 1.62 V, low R and C | ff_hot at vdd 1.62 | 0 |
| ss, 0 C, 1.62 V, low R and C | ss_low_rc (sweeps/sweeps.toml) | 2 |
| ff, 100 C, 1.98 V, high R and C | ff_high_rc (sweeps/sweeps.toml) | 0 |

## Results

| Crossing | tune f_lo / f_hi (GHz), room at the top | top f (GHz), swing, tank amplitude | startup t90 | regloop PM / GM | selfbias | stress vmax |
|---|---|---|---|---|---|---|
| ss, 100 C, 1.62 V | 2.173 / 2.581, 156 fF | 2.357, 91.9 %, 0.37 V | 16.3 ns | 84.5 deg / 26.7 dB | 1.000 | 1.778 V |
| ff, 0 C, 1.98 V | 2.213 / 2.584, 161 fF | 2.403, 93.6 %, 0.57 V | 8.1 ns | 67.0 deg / 17.4 dB | 1.000 | 1.932 V |
| ff, 100 C, 1.62 V | 2.187 / 2.538, 74 fF | 2.331, 92.2 %, 0.38 V | 14.4 ns | 84.5 deg / 27.2 dB | 1.000 | 1.775 V |
| ss, low R and C | 2.201 / 2.567, 131 fF | 2.400, 92.5 %, 0.58 V | 10.3 ns | 78.4 deg / 22.4 dB | 1.000 | 1.979 V |
| ff, high R and C | 2.127 / **2.4925**, -15 fF | 2.274, 91.6 %, 0.28 V | 20.2 ns | 77.6 deg / 21.2 dB | 1.000 | 1.706 V |

The phase-noise bench ran at ff with high R and C, the weakest crossing. It reads -116.8 dBc/Hz
at 1 MHz (worst of Vtune 0.2, 0.7 and 1.2 V, an estimate from .noise), a figure of merit of
-175.9 dBc/Hz, a tank amplitude of 0.22 V at Vtune 0.2 V and 0.28 V at 0.7 V, and 2.0 MHz/V from a
fast vreg step.

## What the crossings show

- At ff, 100 C, 1.98 V with high R and C no band reaches 2.50 GHz. Code 0 tops out at 2.4925 GHz
  at Vtune 1.2 V, 15 fF of tank capacitance short, and the other codes are lower. The 1.2 mA
  circuit read 2.522 GHz there. The larger tail current and swing add about 200 fF of tank
  capacitance per mA, and the smaller band capacitors help codes 1 to 3 only. This misses the
  specification's tuning row at that crossing, and it is listed in signoff/pending. The repair is
  to take fixed capacitance out of each tank.
- At ss, 0 C with low R and C the largest device voltage is 1.9788 V, across a varactor, 1.2 mV
  inside the 1.98 V limit. At ss_cold the stress bench's 8 ps step read 1 mV higher than a 2 ps
  run, so the step does not flatter the figure, but the margin is small.
- The hot inductor no longer starves the tank. At ff with high R and C the amplitude at Vtune
  0.7 V is 0.28 V (0.157 V with 1.2 mA sinks) and start-up takes 20 ns (49 ns before).
- The band that covers still moves with temperature and with the passives, so the PLL's
  band-select must choose the code at power-up. Code 0 covers at every crossing but the one above,
  and code 2 at ss with low R and C.
- Regulator stability and the converter's start-up hold with margin at every crossing.

function_typical is a row at tt alone, so its figure at ff with high R and C (2.274 GHz on code
0, below 2.30 GHz at Vtune 0.7 V) is recorded and not judged. No block stopped working at any
crossing.

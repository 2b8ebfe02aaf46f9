# Crossings

The sign-off corners pair slow devices with cold, low supply and high R and C, and fast devices
with hot, high supply and low R and C. We ran each block's shortest bench once at the other
crossings that the specification's ranges allow, with the commands of `make crossings` on the
circuit of commit 20799ea (the core extracted with merged fingers, the other blocks on their
schematics). The later commits change only documents, the make target and the sweeps' bands. Each crossing runs on the band that covers there, chosen from the eight frequencies
that tune prints. Where two bands cover, the one with the wider margin is taken.

| Crossing | Run | Band |
|---|---|---|
| ss, 100 C, 1.62 V, high R and C | ss_cold at temp 100 | 0 |
| ff, 0 C, 1.98 V, low R and C | ff_hot at temp 0 | 0 |
| ff, 100 C, 1.62 V, low R and C | ff_hot at vdd 1.62 | 0 |
| ss, 0 C, 1.62 V, low R and C | ss_low_rc (sweeps/sweeps.toml) | 2 |
| ff, 100 C, 1.98 V, high R and C | ff_high_rc (sweeps/sweeps.toml) | 0 |

## Results

| Crossing | tune f_lo / f_hi (GHz) | top f (GHz), swing, tank amplitude | startup t90 | regloop PM / GM | selfbias | stress vmax |
|---|---|---|---|---|---|---|
| ss, 100 C, 1.62 V | 2.189 / 2.622 | 2.380, 94.7 %, 0.31 V | 20.5 ns | 83.0 deg / 26.5 dB | 1.000 | 1.723 V |
| ff, 0 C, 1.98 V | 2.256 / 2.671 | 2.466, 95.2 %, 0.43 V | 9.8 ns | 64.6 deg / 17.8 dB | 1.000 | 1.832 V |
| ff, 100 C, 1.62 V | 2.199 / 2.565 | 2.345, 94.7 %, 0.32 V | 17.9 ns | 82.9 deg / 26.5 dB | 1.000 | 1.721 V |
| ss, low R and C | 2.177 / 2.582 | 2.400, 96.3 %, 0.38 V | 14.5 ns | 74.7 deg / 21.6 dB | 1.000 | 1.837 V |
| ff, high R and C | 2.140 / 2.522 | 2.291, 93.3 %, 0.24 V | 29.9 ns | 75.7 deg / 22.0 dB | 1.000 | 1.661 V |

Every binding row that these benches print holds at every crossing on the band that covers there.
function_typical is a row at tt alone, so its figure here (2.291 GHz at ff with high R and C) is
recorded and not judged.

## What the crossings show

- The band that covers moves with temperature and with the passives, not with the process
  alone. At ss, 100 C the corner's own code 1 tops out at 2.493 GHz, and code 0 covers. At ss with
  low R and C code 0 starts at 2.322 GHz, and codes 1 and 2 cover. At ff with high R and C code 1
  tops out at 2.413 GHz, and only code 0 covers, with 22 MHz to spare at the top. The PLL's
  band-select must therefore choose the code at power-up, and no fixed code per process serves.
- ff with high R and C is the weakest crossing. The tank amplitude falls to 0.24 V (0.35 V at tt),
  start-up takes 30 ns, and code 0 leaves 22 MHz above 2.50 GHz. The phase-noise bench was not run
  there.
- Regulator stability, the converter's start-up and the device voltages hold with margin at every
  crossing. The largest device voltage, 1.837 V, is a varactor's gate to body at ss with low R and C.

The first runs of three crossings took the sign-off corner's band and missed a tuning row, each
on a band that does not cover there (ss at 100 C on code 1, f_hi 2.493 GHz; ss with low R and C on
code 0, f_lo 2.322 GHz; ff with high R and C on code 1, f_hi 2.413 GHz). They were rerun on the
covering band above. No block stopped working at any crossing, so no row or pending item is added.

# dibcolpittsvco

dibcolpittsvco is a differential Colpitts LC VCO for the clock PLL of an application processor on
SKY130. It tunes 2.30 to 2.50 GHz from Vtune 0.2 to 1.2 V in one of four bands, runs from a 1.8 V
supply that digital logic shares (1.62 to 1.98 V, 0 to 100 C), and drives a 50 fF clock-tree load
with a CMOS clock. Each side's PMOS device has its source on a capacitive divider tap and its gate
on the other tank, so the Colpitts negative resistance and a cross-coupled pair act together and
the tanks run 180 degrees apart. The varactor gates are MIM-coupled to the tanks and biased through
2 Mohm from filtered references, so the varactors see their gate bias minus Vtune, and neither the
supply nor the regulated rail reaches them at the offsets that matter.

```
 vdd ──┬─────────────────────────────────────────────────────┬───────────────────┐
       │                                                     │ vco_out           │
 vref ─┤ vco_reg ── vreg ──┬── vco_tail ── sp, sn ──┐        │ PMOS followers,   │
       │ 5T OTA, PMOS pass,│   PTAT reference, 10   │        │ self-biased amp,  ├── clk (50 fF)
       │ Miller, 124 pF    │   kHz filter, 2 mA     │        │ inverter chain on │
       │                   │   each, to a dummy when│        │ a filtered rail,  │
 en ───┼───────────────────┼── en is low            │        │ duty corrector    │
       │                   │                        │        └─────────┬─────────┘
       │                   │                  vco_core (PMOS pair,     │ tp, tn
       │                   │                  C1/C2, varactors) ── tp, tn ── L to vss
 band0, band1 ── vco_tank (band bank switched from vreg, bias filters, R_b) ── vbpa..vbnb
 vtune ─────────────────────────────────── varactor sources and drains
```

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, operating conditions,
electrical characteristics over the corners, the main curves, the layout, and how to instantiate
the IP and its Verilog-A model. The model (model/dibcolpittsvco.va, compiled with OpenVAF) carries
the frequency of every band against Vtune and vdd, the tank amplitude and the clock's duty, edge
and supply-ripple delay. The model bench fits it to the transistors at each corner and writes the
corner's model card, and the design notes give its equations and fit.

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 1.20 V from the bench reference |
| vtune | input | 0.2 to 1.2 V |
| en | input | CMOS, high enables, low holds clk low |
| band0, band1 | input | CMOS, code = 2 band1 + band0, code 0 is the highest band |
| clk | output | CMOS into 50 fF |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit ee500e1, with an
empty HOME, on 2026-12-22 (`signoff run` on both configurations in signoff/). The core was drawn,
extracted by Magic and simulated with its parallel fingers merged, and the other four blocks ran
on their schematics with estimated wire loads. Worst is the worst value over the corners tt (tt,
1.8 V, 27 C, code 1), ss_cold (ss, 1.62 V, 0 C, high R and C, code 1) and ff_hot (ff, 1.98 V,
100 C, low R and C, code 0). Phase-noise figures are estimates from .noise. signoff's status
column reads "met on the schematic" for every row of dibcolpittsvco, and its notes name vco_reg,
vco_tail, vco_tank and vco_out as simulated from their SPICE netlists. The run ended SIGNOFF PASS
for both dibcolpittsvco and vco_core. The whole of `.ci/run` took 19 min 29 s on 8 cores (142 CPU
minutes), of which the dibcolpittsvco run's rows took 853 s and its faults 231 s. A second run on a
clean clone of commit a91704d, which changes only the datasheet generator and documents, gave the
same values.csv for both configurations in 23 min 9 s (170 CPU minutes, rows 1054 s, faults 252 s),
and `make datasheet` there rewrote the committed datasheet unchanged.

| Row | Figure | Limit | Worst (where) | Status | View |
|---|---|---|---|---|---|
| tuning_low | tune.f_lo_ghz | at most 2.30 GHz | 2.188 GHz (ff_hot) | met | core extracted |
| tuning_high | tune.f_hi_ghz | at least 2.50 GHz | 2.538 GHz (ff_hot) | met | core extracted |
| phase_noise | leeson.pn_1m_dbc | at most -108 dBc/Hz | -116.1 dBc/Hz (ss_cold) | met | core extracted |
| fom (stretch) | leeson.fom_dbc | at most -172 dBc/Hz, tt | -177.0 dBc/Hz | met | core extracted |
| pushing | pushing.df_mhz | at most 2 MHz | 0.54 MHz (ss_cold) | met | core extracted |
| supply_spur | ripple.spur_dbc | at most -45 dBc, tt | -57.2 dBc | met | core extracted |
| power | power.pvdd_mw | at most 12 mW, tt | 10.25 mW | met | core extracted |
| startup | startup.t90_ns | at most 300 ns | 14.0 ns (ff_hot) | met | core extracted |
| duty | duty.duty_pct | 45 to 55 % | 49.2 % (ff_hot), 50.8 % at most | met | core extracted |
| duty_mismatch | duty.duty_pct, 3 sigma of 20 samples at each corner | 45 to 55 % | 48.8 (ff_hot) to 52.3 % (ss_cold) | met | core extracted |
| function_typical | top.f_ghz | 2.30 to 2.50 GHz, tt | 2.358 GHz | met | core extracted |
| function | top.swing_pct | at least 90 % | 92.4 % (ss_cold) | met | core extracted |
| regulator_phase_margin | regloop.pm_deg | at least 45 deg | 70.8 deg (ff_hot) | met | core extracted |
| regulator_gain_margin | regloop.gm_db | at least 10 dB | 19.0 dB (ff_hot) | met | core extracted |
| converter_startup | selfbias.i_ratio | 0.9 to 1.1 | 1.000 | met | schematic (vco_out alone) |
| model_agreement | model.f_err_pct | at most 1 % | 0.013 % (ss_cold) | met | model against core extracted |

The project adds rows of its own:

| Row | Figure | Limit | Worst (where) | Status | View |
|---|---|---|---|---|---|
| device_stress | stress.vmax_v | at most 1.98 V | 1.906 V (ss_cold) | met | core extracted |
| vreg_sensitivity | leeson.k_vreg_worst_mhz_per_v | at most 100 MHz/V | 28.4 MHz/V (ss_cold) | met | core extracted |
| rb_term_check | leeson_rb.extra_rb_error_vt07_db | at most 1 dB, tt | 0.000005 dB | met | core extracted |
| tone_fm_check | leeson_tone.tone_error_db | at most 1 dB, tt | 0.22 dB | met | core extracted |
| band_order | model.band_step_min_pct | at least 1 % | 1.72 % (ff_hot) | met | model |
| model_heldout | model.f_err_heldout_pct | at most 0.5 % | 0.18 % (ss_cold, code 3 at 0.95 V) | met | model against core extracted |
| core_gneg_margin (vco_core) | core.gneg_margin | at least 1.3 | 1.305 (ff_hot) | met | core extracted |

The duty row's three-sigma bounds are 49.2 to 51.3 % at tt, 49.0 to 52.3 % at ss_cold and 48.8
to 49.5 % at ff_hot. The tune bench leaves 82 fF of tank capacitance at the top of the corner's
band at tt, 143 fF at ss_cold and 75 fF at ff_hot. The core's margin row biases the core with
ideal 1.8 mA sinks, not with the tail's own current at each corner.

The core has zero DRC errors in KLayout's deck and Magic's full rules and matches its schematic in
LVS, in 268 x 73 um (19,513 um2). The planted faults were each caught: band_cap_typo (a band0
capacitor typed ten times too wide, which stops the oscillation on code 1) by function_typical,
band1_cap_typo (a band1 capacitor's side typed 3.2 um for 13.2 um, seen only on codes that no
corner runs) by band_order through the model, coupling_cap_typo (the core's coupling capacitors
typed 4 um wide in the schematic) by LVS, and missing_c2_via3 (a via row left out of the layout)
by LVS.

signoff/pending holds one open item, outside the sign-off corners. At the crossing of ff, 100 C,
1.98 V with high R and C, no band reaches 2.50 GHz (2.4925 GHz on code 0, `make crossings`), so
the specification's tuning row is missed there (doc/crossings.md).

The model_agreement point, Vtune 0.7 V on the corner's band, is one of the points that the model
is fitted to, so the row bounds the fit's residual there. model_heldout holds the model at points
that the fit never sees: Vtune midway between the fitted points on the corner's band, and 0.45 and
0.95 V on the other three codes. The model's band ends lie within 0.51 % of the tune bench's at
every code and corner (doc/design.md).

![The core's layout](doc/vco_core_layout.png)

Runs outside CI are recorded in the design notes: the crossings of the specification's ranges in
doc/crossings.md (rerun on this circuit), and the settled varactor gates and 20 mismatch samples
of the whole IP's frequency and swing in doc/design.md (on the 1.2 mA circuit, not rerun).

The IP has no clocked logic, and none is asked for before the PLL exists. en and band[1:0] are
static CMOS inputs, so there is no logic bench, no logic flow and no logic fault.

## Use

The project needs the sign-off command `signoff` (installed on the design machines and in CI),
ngspice with the SKY130 kit under $PDK_ROOT, OpenVAF, GNU make and Python 3.11 with numpy, scipy and
pytest (matplotlib for the datasheet only).
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, prints the tank figures (`make tank`) and runs the phase-noise estimate at typical (`make leeson`) |
| `make test` | installs the Python packages, draws and extracts the core, and runs pytest and `signoff run` whole on each configuration in signoff/ side by side, printing each one's output when it ends |

Other targets:

| Target | What it does |
|---|---|
| `make tank L=1.6n Q=10 C1=1p C2=1p` | Colpitts negative resistance gm/(w^2 C1 C2), its margin over the series loss that the C1-C2 branch sees, the frequency from L, Cv and the series C1-C2, and the cross-coupled conductance. GM= and CV= override the design point |
| `make leeson CORNER=tt` | every phase-noise term at Vtune 0.2, 0.7 and 1.2 V, the total and the figure of merit, each an estimate from .noise. It runs RUNS ngspice processes at once, one a core by default |
| `make leeson-check` | the phase-noise bench with one extra resistor of known value on a varactor gate, whose term must appear at the predicted level |
| `make leeson-tone` | a 20 MHz tone on a varactor gate, its FM sideband against the one that the bench's sensitivity predicts |
| `make gmid` | gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at typical, in build/gmid |
| `make layout` | draws the core into build/gds/vco_core.gds |
| `make extract` | Magic's netlist of the core, and the simulated netlist with parallel fingers merged, in build/extracted |
| `make layout-plot` | redraws doc/vco_core_layout.png from the GDS |
| `make corners` | the whole sign-off run |
| `make settle` | frequencies from the varactor gates' operating point and from their settled charge, at tt and ff_hot |
| `make crossings` | regloop, selfbias, top, startup, tune, stress, the tail's three benches and the core's margin at the crossings of the specification's ranges, and the phase noise at ff with high R and C |
| `make mismatch` | 20 fixed-seed samples of the whole IP's frequency and swing at tt |
| `make limits` | copies the locked limits into signoff/ |
| `make model CORNER=tt` | compiles the Verilog-A model with OpenVAF, fits it to the transistors at the corner and prints its parameters and its figures beside the transistors' ones |
| `make model-pll CARD=...` | 20 us of the compiled model with 50 fF straight on clk and an XSPICE divider behind it, at ngspice's default settings, its cycle count against f0 t from its own equation |
| `make model-tuning` | the model's tuning curve of every band with its Kvco, in 0.05 V steps, at every sign-off corner, from the sign-off run's fitted cards, in build/model/records |
| `make model-ripple` | a 2 us record of the model's clock with 20 mV at 50 MHz on vdd, and its spectrum, at tt |
| `make datasheet` | doc/datasheet.md and its plots from the sign-off run and the model's records |

## Files

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit per block, the inductor model, the top and the estimated wire loads |
| model/ | the Verilog-A model of the whole IP |
| layout/ | the core's gdstk script, the finger merge, the plot script and the extraction configuration |
| bench/ | ngspice decks, one per figure, and the shared source set-up (harness.spice) |
| vco/ | the Python behind the make targets and the bench post-processing |
| gmid/ | the gm/ID table generator |
| signoff/ | the two configurations, the locked limits and the pending list |
| sweeps/ | the configurations of the runs outside CI |
| doc/ | circuit design notes, the review table and the design failures |
| tests/ | pytest cases, with inputs written here in tests/cases/ |

# Quiltra

Quiltra is a fractional-N clock synthesiser IP for a SKY130 1.8 V chiplet. It multiplies a 100 MHz reference by 8.0 to 12.0 and forwards a 0.8 to 1.2 GHz clock into a 1 pF pad, so that one die-to-die link macro serves every rate point. The loop is a type-II charge-pump PLL with a 2 MHz bandwidth. A 16-bit MASH 1-1-1 modulator, clocked by the reference, sets the divider's modulus between 5 and 16 at each end of count. The ring oscillator's tail current comes from a V-to-I converter degenerated with res_high_po, with a floor current set by a res_high_po resistor, so its range does not follow the bias cell's temperature coefficient. The control logic calibrates the band and the pump current, watches for lock and for a lost reference, and opens the output gate only in lock. The ring has symmetric loads whose swing its replica sets. A slow tracking path (`vco_track`), an integrator on `vctrl` - `vmid` that is centred in the search and held from `miss` and `ref_lost`, scales the ring's V-to-I output through the ring's `trk` input.

## 1. Block diagram

```
 ref_in ─┬─► PFD ─UP/DN─► CP ─► LF ─vctrl─► V-to-I ─► VCO ═══╦═► CML2CMOS (set-reset) ─► GATE ─► BYPASS ─► DRIVER ─► pad (1 pF)
         │    ▲   └miss─► (pump switches)   ▲ preset buffer    ║                                        ▲
         │    └──── div_out ◄─ TSPC 2/3 ×3 ◄─ CML2CMOS_FAST ◄─ CML 2/3 ◄═════╝                             ref
         │                     ▲ modulus (retimed at end of count, clamped to 5..16)
         └─► quiltra_ctrl: registers, sequencer, band search, gain calibration, lock detector, watchdog, MASH 1-1-1
 bias_beta ─► 20 uA references, vmid and the window references to every analog block
```

Each analog block is one hand-written SPICE subcircuit on the kit's devices in `cells/`, with the reason for each size beside the device. `cells/top/` holds the levels above the leaves (`divider`, `quiltra_core`). Every bistable element of the signal path has a defined state while `rst_n` or `div_rst_n` is low, so the core's operating point converges in ngspice without the pseudo-transient start. The logic is SystemVerilog in `rtl/`, with `quiltra_ctrl` as its top. The real-number model of every analog block is SystemVerilog in `model/rnm/`, fitted to the block benches at each corner by `benches/model_bench.py` and run around the real RTL in Icarus.

## 2. Results

The table below gives each row of the specification with its limit and figure at each corner, from the whole CI run (`.ci/run` on a fresh clone) of commit 5d4e377. Block figures come from the benches on the committed cells (transistor schematic with junction areas and estimated wire loads; no block of the project is drawn yet). Mismatch rows give the 30-sample bound of mean and 3 sigma. Model rows come from the `model` bench, which fits the real-number model to block runs of the same corner and runs it around the real RTL. Its oscillator decks at three temperatures and its divider search are recorded for each corner in `model/characterisation/` by `make model-characterise`, and the bench fails when a record was made from other decks, other cells or another corner header than it would run now (the loop filter aside, which those decks hold only at DC). The loop rows name their run: the whole transistor loop at tt, and at ss_hot and ff_cold a settling run with the oscillator and divider behavioural and fitted at that corner, followed by ten transistor cycles started in lock.

| Row | Limit | tt | ss_hot | ff_cold | Source | State |
|---|---|---|---|---|---|---|
| Lowest frequency (`vco_low`) | at most 0.8 GHz | 0.363 | 0.261 | 0.630 | `vco`, schematic | met |
| Highest frequency (`vco_high`) | at least 1.2 GHz | 2.039 | 1.481 | 3.140 | `vco`, schematic, ring loaded as in the core | met |
| Band overlap (`band_overlap`) | at least 20 % | 44.6 | 49.0 | 45.7 | `vco`, schematic | met |
| Band order errors (`band_order`) | 0 | 0 | 0 | 0 | `vco`, schematic | met |
| Static phase error (`static_phase_error`) | within ±50 ps | -20.6 to 41.1 | -26.8 to 46.6 | -23.2 to 36.4 | `pump`, schematic | met |
| Duty cycle at 1.2 GHz (`duty_cycle`) | 46 to 54 % | 48.42 to 51.99 | 47.88 to 52.99 | 49.30 to 51.70 (28 samples) | `output`, schematic | not met at ff_cold (no figure in 2 of 30 samples) |
| Duty cycle at 0.8 GHz (`duty_cycle`) | 46 to 54 % | 48.65 to 51.93 | 48.40 to 52.60 | 49.41 to 51.60 (26 samples) | `output`, schematic | not met at ff_cold (no figure in 4 of 30 samples) |
| Shortest pad pulse (`min_pulse`), 0.8 / 1.2 GHz | at least 40 % | 48.29 / 48.01 | 48.64 / 48.18 | 47.64 / 47.64 | `gate`, schematic, driven from the ring | met |
| Phase margin (`phase_margin`) | at least 50 deg | 60.4 | 41.3 | 64.5 | `model`, every ratio in 1/16 steps and both ends of the temperature ramps | not met at ss_hot |
| Cold start to lock (`lock_time`) | at most 20 us | 18.49 | 18.49 | 17.85 | `model` | met |
| Reference loss flag (`ref_loss_flag`) | at most 3 periods | 1.089 | 1.103 | 1.109 | `model` | met |
| Holdover drift (`holdover`) | within ±1 % | -0.71 | -0.69 | -0.52 | `model` | met |
| Relock (`relock`) | at most 5 us | 3.11 | 3.51 | 2.75 | `model`, later of flag and phase settling | met |
| Divider headroom (`divider_headroom`) | at least 10 % | 52.5 | 78.8 | 11.3 | `model` | met |
| Reference spur (`reference_spur`, stretch) | at most -35 dBc | -72.0 | -70.8 | -66.0 | `model`, locked fractional run at the highest code | met |
| Analog area (`analog_area`, stretch) | at most 0.15 mm2 | 0.124 | 0.124 | 0.124 | `model`, device areas | met |
| Integrated jitter (`jitter`) | at most 30 ps |  |  |  | `model` | not built |
| Lock on transistors (`lock_typical`) | at most 100 ps | 18.37 |  |  | `loop`, settling run and ten transistor cycles | met |
| Lock at every corner (`lock_corners`) | at most 100 ps | 18.37 | 20.48 | 20.36 | `loop` | met |
| Model agreement (`model_agreement`) | at most 20 % | 8.05 | 10.31 | 5.77 | `loop`, ten transistor cycles after the step | met |
| Power in lock near 1.2 GHz (`power`) | at most 30 mW | 14.61 |  |  | `loop`, ten transistor cycles | met |
| Logic bench (`logic_bench`, `logic_cases`) | 0 failures, at least 8 cases | 0 of 28 |  |  | `logic`, Icarus, listed misses not counted | met |
| Reset test (`reset_unknown`) | 0 unknown outputs | 0 |  |  | `reset`, Icarus | met |

That run is on the symmetric-load ring of the design notes, section 11, with the tracking cell setting its gain. In that run the `vco` bench at tt gives a least swing of 0.520 V between 0.8 and 1.2 GHz and 4.74 mW at 1.2 GHz. The clock gate's synchroniser and enable latch are built from standard-Vt devices, and the kit's standard cells inside the levels above the leaves (the divider's output buffer) run in every bench from the kit's layout with its extracted capacitance; in the same run the `gate` bench at ss, -40 °C and 1.71 V (`min_pulse_cold`) gives a shortest pad pulse of 48.09 % at 0.8 GHz and 47.80 % at 1.2 GHz (design notes, section 11.14). The loop filter's C2 and C3 are 3.0 and 0.8 pF, where the least phase margin at ss_hot is 41.3 degrees at the hot end of a temperature ramp. With 1.5 and 0.4 pF, single runs of the `model` and `loop` benches met every row at tt, ss_hot and ff_cold (design notes, section 11.13), but the loop's settling run at tt then failed its lock measure in the whole CI run of 99592ee. The whole transistor loop at tt (`make loop` on commit f88f34b, schematic) locks with a lock error of 8.7 ps and a model error of 2.6 %. The duty cycle at ff_cold, the drift budget and the crossings on this ring are still open. The duty-cycle bounds at ff_cold are the mean and 3 sigma of the samples that printed a figure.

The rows and parts not yet met or built (jitter and the noise budget, the drawn prescaler, the logic's OpenROAD flow, the datasheet, and the items above) are listed in `signoff/pending`, each with its reason. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Today's runs end in SIGNOFF OPEN, and CI prints that list on every run.

## 3. Use

Two commands do all the set-up and the work, from the repository's root:

| Command | What it does |
|---|---|
| `make setup loop` | runs the whole closed loop on transistors at the typical corner (about 40 minutes of CPU) and writes the lock transient to `doc/plots/lock_transient.png` |
| `make setup check` | builds the RTL from source and runs `signoff run` whole on every configuration in `signoff/`, with pytest beside it |

`.ci/run` runs the second command after printing `signoff/pending`. Sweeps that take too long for CI are make targets whose results are recorded: `make model-characterise` (the model bench's oscillator decks and divider search at each corner, into `model/characterisation/`), `make crossings` (every block bench at the range crossings, into `doc/crossings.rst`), `make divider-fmax` (the divider's highest working frequency at each corner) and `make drift-budget` (the drift of `vctrl` in lock from -40 to 125 C), both recorded in `doc/design_notes.rst`. The logic bench and the reset test also run alone as `make logic-bench` and `make reset-test`.

The project needs these tools where the machine keeps them: `signoff` (the sign-off command, which judges every bench against the locked limits and whose last line gives the verdict), ngspice 45 with `d_cosim` and Icarus (`ivlng`), Icarus Verilog, Verilator, and the sky130A PDK under `$PDK_ROOT`. Python packages are listed in `requirements.txt`.

## 4. Layout of the repository

Each folder holds the files listed in this table.

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit per analog block, and `top/` for the levels above them |
| `benches/` | ngspice decks of the block benches, their figure scripts, the `loop` and `model` commands with the block decks they share, and the crossings script |
| `rtl/` | the control logic (`quiltra_ctrl`) and the modulator |
| `tb/` | the logic bench, the reset test and the modulator bench, in Icarus |
| `model/` | the real-number model (`rnm/`), its fit and Icarus runs, the model bench's oscillator and divider records (`characterisation/`), the edge measures, the CML noise-to-jitter model, the drift budget and the bring-up stand-ins (`beh/`) |
| `signoff/` | the signoff configurations, the locked limits, `pending` and the sweep configuration |
| `tests/` | pytest tests, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | design review, design notes, crossings, attempt records and plots |

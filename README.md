# Quiltra

Quiltra is a fractional-N clock synthesiser IP for a SKY130 1.8 V chiplet. It multiplies a 100 MHz reference by 8.0 to 12.0 and forwards a 0.8 to 1.2 GHz clock into a 1 pF pad, so that one die-to-die link macro serves every rate point. The loop is a type-II charge-pump PLL with a 2 MHz bandwidth. A 16-bit MASH 1-1-1 modulator, clocked by the reference, sets the divider's modulus between 5 and 16 at each end of count. The ring oscillator's tail current comes from a V-to-I converter degenerated with res_high_po, with a floor current set by a res_high_po resistor, so its range does not follow the bias cell's temperature coefficient. The control logic calibrates the band and the pump current, watches for lock and for a lost reference, and opens the output gate only in lock.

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

The table below gives each row of the specification with its limit and figure at each corner. Block figures come from `signoff sim` of each bench on the committed cells (transistor schematic with junction areas and estimated wire loads; nothing is extracted yet). Mismatch rows give the 30-sample bound of mean and 3 sigma. Model rows come from the `model` bench, which fits the real-number model to block runs of the same corner and runs it around the real RTL. The loop rows name their run: the whole transistor loop at tt, and at ss_hot and ff_cold a settling run with the oscillator and divider behavioural and fitted at that corner.

| Row | Limit | tt | ss_hot | ff_cold | Source | State |
|---|---|---|---|---|---|---|
| Lowest frequency (`vco_low`) | at most 0.8 GHz | 0.348 | 0.207 | 0.496 | `vco`, schematic | met |
| Highest frequency (`vco_high`) | at least 1.2 GHz | 2.096 | 1.40 | 3.00 | `vco`, schematic, ring loaded as in the core | met |
| Band overlap (`band_overlap`) | at least 20 % | 55.2 | 53.8 | 62.6 | `vco`, schematic | met |
| Band order errors (`band_order`) | 0 | 0 | 0 | 0 | `vco`, schematic | met |
| Static phase error (`static_phase_error`) | within ±50 ps | 37.9 | 43.6 | 33.2 | `pump`, schematic | met |
| Duty cycle at 1.2 GHz (`duty_cycle`) | 46 to 54 % | 48.57 to 52.51 | upper bound 54.48 (whole CI run), 53.83 (single-bench run) | 49.08 to 52.11 | `output`, schematic | not met at ss_hot |
| Duty cycle at 0.8 GHz (`duty_cycle`) | 46 to 54 % | 48.89 to 51.58 | 48.52 to 52.20 | 49.34 to 51.75 | `output`, schematic | met |
| Shortest pad pulse (`min_pulse`), 0.8 / 1.2 GHz | at least 40 % | 48.92 / 48.71 | 48.97 / 48.85 | 48.06 / 47.56 | `gate`, schematic | met |
| Phase margin (`phase_margin`) | at least 50 deg | 60.5 | 51.5 | 64.5 | `model` | met |
| Cold start to lock (`lock_time`) | at most 20 us | 18.48 | 17.96 | 18.47 | `model` | met |
| Reference loss flag (`ref_loss_flag`) | at most 3 periods | 1.004 | 0.994 | 1.007 | `model` | met |
| Holdover drift (`holdover`) | within ±1 % | -0.52 | -0.58 | -0.44 | `model` | met |
| Relock (`relock`) | at most 5 us | 2.68 | 2.68 | 2.68 | `model` | met |
| Divider headroom (`divider_headroom`) | at least 10 % | 42.5 | 78.8 | 13.8 | `model` | met |
| Reference spur (`reference_spur`, stretch) | at most -35 dBc | -98.1 | -97.6 | -94.5 | `model` | met |
| Analog area (`analog_area`, stretch) | at most 0.15 mm2 | 0.119 | 0.119 | 0.119 | `model`, device areas | met |
| Integrated jitter (`jitter`) | at most 30 ps | | | | `model` | not built |
| Lock on transistors (`lock_typical`) | at most 100 ps | 17.5 | | | `loop`, whole transistor loop | met |
| Lock at every corner (`lock_corners`) | at most 100 ps | 17.5 | 63.3 | 29.0 | `loop` | met |
| Model agreement (`model_agreement`) | at most 20 % | 10.22 | 9.16 | 5.09 | `loop`, model pair against ten transistor cycles | met |
| Power in lock near 1.2 GHz (`power`) | at most 30 mW | 12.28 | | | `loop`, whole transistor loop | met |
| Logic bench (`logic_bench`, `logic_cases`) | 0 failures, at least 8 cases | 0 of 21 | | | `logic`, Icarus | met |
| Reset test (`reset_unknown`) | 0 unknown outputs | 0 | | | `reset`, Icarus | met |

The figures in this table come from single-bench `signoff sim` runs on the committed cells (duty cycle at 1.2 GHz at tt and ff_cold on the converter before the gate's clock delay; the other duty figures, the gate, model and loop figures on the merged cells). At ss_hot the settling run locks to 63.3 ps and the ten transistor cycles count and correct without error. The divider's first CML cell had stopped the bench there, because its clock bias left the clock switches no headroom at the ring's 0.1 V swing near band 0's top (design notes, Divider). The ring's small swing at ss_hot with the core's loads (0.1 to 0.23 V a side) leaves the divider and the output converter little margin, and at (ss, -40 C, 1.71 V) the detector's watchdog, the output converter and the divider fail (`doc/crossings.rst`, listed in `signoff/pending`). Heated in lock from a -40 C calibration, `vctrl` leaves the window (`make drift-budget`), also listed.

The project's own rows are met at every corner. They cover the divider's count (`divider_counts`), the bias start-up from a step and from a 100 us ramp (431, 707 and 283 ns after the enable), the preset buffer (`vctrl` within 1 % in 2.22, 3.08 and 1.63 us, leakage 0.12 nA at 125 C), the `miss` window, the reset state of every latch (`start` bench), and the ten transistor cycles started in lock. At tt the loop calibrates to band 3 and pump code 4 (25 uA) at 1.074 V, and the supplies draw 6.51 mW (analog), 0.52 mW (digital) and 5.38 mW (driver with the pad). The lock transient at tt is in `doc/plots/lock_transient.png` and the tuning curves in `doc/plots/tuning.png`. The design failures met and the CPU time of every bench are in `doc/design_notes.rst`, the review findings with the run that covers each in `doc/design_review.rst`, and the block benches at the range crossings in `doc/crossings.rst`.

The rows and parts not yet met or built (jitter and the noise budget, the drawn prescaler, the logic's OpenROAD flow, the datasheet, and the items above) are listed in `signoff/pending`, each with its reason. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Today's runs end in SIGNOFF OPEN, and CI prints that list on every run.

## 3. Use

Two commands do all the set-up and the work, from the repository's root:

| Command | What it does |
|---|---|
| `make setup loop` | runs the closed loop on transistors at the typical corner and writes the lock transient to `doc/plots/lock_transient.png` |
| `make setup check` | builds the RTL from source, runs `signoff run` whole on every configuration in `signoff/`, then pytest |

`.ci/run` runs the second command after printing `signoff/pending`. Sweeps that take too long for CI are make targets whose results are recorded: `make crossings` (every block bench at the range crossings, into `doc/crossings.rst`) `make divider-fmax` (the divider's highest working frequency at each corner) and `make drift-budget` (the drift of `vctrl` in lock from -40 to 125 C), both recorded in `doc/design_notes.rst`. The logic bench and the reset test also run alone as `make logic-bench` and `make reset-test`.

The project needs these tools where the machine keeps them: `signoff` (the sign-off command, which judges every bench against the locked limits and whose last line gives the verdict), ngspice 45 with `d_cosim` and Icarus (`ivlng`), Icarus Verilog, Verilator, and the sky130A PDK under `$PDK_ROOT`. Python packages are listed in `requirements.txt`.

## 4. Layout of the repository

Each folder holds the files listed in this table.

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit per analog block, and `top/` for the levels above them |
| `benches/` | ngspice decks of the block benches, their figure scripts, the `loop` and `model` commands with the block decks they share, and the crossings script |
| `rtl/` | the control logic (`quiltra_ctrl`) and the modulator |
| `tb/` | the logic bench, the reset test and the modulator bench, in Icarus |
| `model/` | the real-number model (`rnm/`), its fit and Icarus runs, the edge measures, the CML noise-to-jitter model, the drift budget and the bring-up stand-ins (`beh/`) |
| `signoff/` | the signoff configurations, the locked limits, `pending` and the sweep configuration |
| `tests/` | pytest tests, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | design review, design notes, crossings, attempt records and plots |

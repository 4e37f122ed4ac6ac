# Quiltra

Quiltra is a fractional-N clock synthesiser IP for a SKY130 1.8 V chiplet. It multiplies a 100 MHz reference by 8.0 to 12.0 and forwards a 0.8 to 1.2 GHz clock into a 1 pF pad, so that one die-to-die link macro serves every rate point. The loop is a type-II charge-pump PLL with a 2 MHz bandwidth. A 16-bit MASH 1-1-1 modulator, clocked by the reference, sets the divider's modulus between 5 and 16 at each end of count. The ring oscillator's tail current comes from a V-to-I converter degenerated with res_high_po, so its gain is close to proportional to frequency and the loop gain stays nearly constant over every band and ratio.

## 1. Block diagram

```
 ref_in ─┬─► PFD ─UP/DN─► CP ─► LF ─vctrl─► V-to-I ─► VCO ═══╦═► CML2CMOS ─► GATE ─► BYPASS ─► DRIVER ─► pad (1 pF)
         │    ▲   └miss─► (pump switches)                       ║                          ▲
         │    └──── div_out ◄─ TSPC 2/3 ×3 ◄─ CML2CMOS ◄─ CML 2/3 ◄═════╝                    ref
         │                     ▲ modulus (retimed at end of count, clamped to 5..16)
         └─► logic: MASH 1-1-1 (built); sequencer, calibration, lock, watchdog, registers (planned)
 bias_beta ─► 20 uA references, vmid and the window references to every analog block
```

Each block is one hand-written SPICE subcircuit on the kit's devices in `cells/`, with the reason for each size beside the device. `cells/top/` holds the levels above the leaves (`divider`, `quiltra_core`). The modulator is SystemVerilog in `rtl/` and runs inside the closed-loop deck through ngspice's `d_cosim`.

## 2. Results

The block figures below come from one `signoff run signoff/quiltra.toml` of the committed cells, as CI runs it, and the loop figures from `signoff sim` of the `loop` bench at tt on the same cells, after the preset of `vctrl` was mended. Every figure is from the transistor schematic with junction areas and estimated wire loads; nothing is extracted yet, and no figure comes from a model. Mismatch rows give mean and 3 sigma over 30 fixed-seed samples.

| Row | Limit | tt | ss_hot | ff_cold | Bench | State |
|---|---|---|---|---|---|---|
| Lowest frequency (`vco_low`) | at most 0.8 GHz | 0.482 | 0.442 | 0.656 | `vco` | met |
| Highest frequency (`vco_high`) | at least 1.2 GHz | 1.811 | 1.531 | 2.238 | `vco` | met |
| Band overlap (`band_overlap`) | at least 20 % | 63.2 | 57.5 | 46.3 | `vco` | met |
| Band order errors (`band_order`) | 0 | 0 | 0 | 0 | `vco` | met |
| Static phase error (`static_phase_error`) | within ±50 ps | -17.7 to 20.2 | -33.7 to 36.1 | -15.9 to 16.7 | `pump` | met |
| Duty cycle at 1.2 GHz (`duty_cycle`) | 46 to 54 % | 39.8 to 58.3 | 39.4 to 57.2 | 40.4 to 59.5 | `output` | not met |
| Duty cycle at 0.8 GHz (`duty_cycle`) | 46 to 54 % | 43.4 to 55.5 | 43.2 to 54.7 | 43.9 to 56.7 | `output` | not met |
| Shortest pad pulse (`min_pulse`), 0.8 / 1.2 GHz | at least 40 % | 49.4 / 49.3 | 49.1 / 44.5 | 49.0 / 49.5 | `gate` | met |
| Divider count errors (`divider_counts`, project row) | 0 | 0 | 0 | 0 | `divider` | met |
| Lock on transistors (`lock_typical`) | at most 100 ps | 11.3 ps | | | `loop` | met |
| Power in lock near 1.2 GHz (`power`) | at most 30 mW | 12.3 mW | | | `loop` | met |
| Lock at the extreme corners (`lock_corners`) | at most 100 ps | | not run | not run | `loop` | pending |

The rows of the behavioural model (phase margin, jitter, lock time, reference loss, holdover, relock, divider headroom), the model's agreement with the transistors and the logic's bench, reset test and flow are not built yet. `signoff/pending` lists each of them with its reason. The pump bench also prints the replica amplifier's dummy-node error (-11.0 and -5.6 mV at the window edges at tt) and shows no `miss` in fractional-lock pulses. The gate bench sweeps the enable across the whole period and shows no pad pulse while the oscillator starts under reset.

At tt the loop calibrates to band 3, pump code 6 (35 uA) and 0.961 V, starts with the divider 1 ns ahead of the reference, and ends with window means of 11.3 and 7.6 ps. The supplies draw 6.43 mW (analog), 0.51 mW (digital) and 5.37 mW (driver with the pad). The lock transient at tt is in `doc/plots/lock_transient.png` and the tuning curves in `doc/plots/tuning.png`. The bring-up of the loop, every design failure met and the CPU time of the loop deck are in `doc/design_notes.rst`, and the findings of the plan's review with the run that covers each in `doc/design_review.rst`.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Today's runs end in SIGNOFF OPEN, because the rows and parts listed in `signoff/pending` are not met or not built yet. CI prints that list on every run.

## 3. Use

Two commands do all the set-up and the work, from the repository's root on a machine of the `chip` kind:

| Command | What it does |
|---|---|
| `make setup loop` | runs the closed loop on transistors at the typical corner and writes the lock transient to `doc/plots/lock_transient.png` |
| `make setup check` | builds the RTL from source, runs `signoff run` whole on every configuration in `signoff/`, then pytest |

`.ci/run` runs the second command after printing `signoff/pending`.

The project needs these tools where the machine keeps them: `signoff` (the sign-off command, which judges every bench against the locked limits and whose last line gives the verdict), ngspice 45 with `d_cosim` and Icarus (`ivlng`), Icarus Verilog, Verilator, and the sky130A PDK under `$PDK_ROOT`. Python packages are listed in `requirements.txt`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit per block, and `top/` for the levels above them |
| `benches/` | ngspice decks of the block benches |
| `rtl/` | the modulator RTL |
| `tb/` | the modulator's self-checking Icarus bench |
| `model/` | the loop script, its measures and the bring-up stand-ins |
| `signoff/` | the signoff configuration, the locked limits and `pending` |
| `tests/` | pytest tests, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | design review, design notes and plots |

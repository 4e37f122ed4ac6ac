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

RESULTS_TABLE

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

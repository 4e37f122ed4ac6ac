# Plots

Both plots are generated files, made from schematic runs by the commands below and committed as small PNGs.

| File | Generator | Source run |
|---|---|---|
| `lock_transient.png` | `benches/loop.py`, through `make setup loop` | the whole transistor loop at tt (`QUILTRA_LOOP_STAGE=transistor`), commit f88f34b |
| `tuning.png` | `python3 model/plot_tuning.py doc/plots/tuning.png tt=LOG ss_hot=LOG ff_cold=LOG` | the `vco` bench's `run.log` at each corner, from `signoff run` |

# Plots

| Plot | Generator | Run |
|---|---|---|
| `vco_tuning.png` | `benches/plot_vco.py` from the tuning.csv files of the vco bench | `signoff sim` vco at typ, slow and fast, schematic |
| `lock_transient.png` | `benches/loop.py` (lock.png in its run folder) | `signoff sim` loop at typ, settling run, schematic with behavioural oscillator and divider |

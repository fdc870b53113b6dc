# Plots

| Plot | Generator | Run |
|---|---|---|
| `vco_tuning.png` | `benches/plot_vco.py` from the tuning.csv files of the vco bench | vco at typ, slow and fast from `.ci/run` (signoff run, commit 5e24ddd), schematic; only the swept banks are drawn |
| `lock_transient.png` | `benches/loop.py` (lock.png in its run folder) | `.ci/run` (signoff run, commit 5e24ddd), loop at typ, settling run, schematic with behavioural oscillator and divider |
| `phase_noise.png` | `benches/jitter.py` (phase_noise.png in its run folder) | `.ci/run` (signoff run, commit 5e24ddd), jitter at slow, Nint 23, x = M/2+1, schematic, estimate |

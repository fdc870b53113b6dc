# Plots

| Plot | Generator | Run |
|---|---|---|
| `vco_tuning.png` | `benches/plot_vco.py` from the tuning.csv files of the vco bench | vco at slow from `.ci/run` (signoff run, commit 0810133), at typ and fast from `signoff sim` (commit 71a37c2), schematic; only the swept banks are drawn |
| `lock_transient.png` | `benches/loop.py` (lock.png in its run folder) | `.ci/run` (signoff run), loop at typ, settling run, schematic with behavioural oscillator and divider |
| `phase_noise.png` | `benches/jitter.py` (phase_noise.png in its run folder) | `.ci/run` (signoff run, commit 0810133), jitter at slow, Nint 23, x = M/2+1, schematic, estimate |

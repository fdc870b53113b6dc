# Loop bench: the model package and bench scripts

The loop bench failed at the fast corner with a circular import when it took the pump code from
`model/pump_code.py`. Benches put their own folder first on the module path, and the folder holds
a bench script named `model.py`, so `model` named that script and not the package.

The loop bench now imports the package `model` once, right after it sets the path, so that later
imports of `model.pump_code`, `model.fit` and `model.loop_model` resolve in the package whatever
another bench module puts first on the path.

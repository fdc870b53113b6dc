# Model bench: script name and the model package

The model bench was a script named `model.py` in the bench folder. Every bench puts that folder
first on the module path, so `import model` in a bench that also needs the package (the loop bench
takes the pump code and the fits from it) found the script instead and failed with a circular
import.

The script is now `benches/model_bench.py`, run as `python3 benches/model_bench.py`. The tests
import it by name, and no bench needs to import the package before others to get the right module.

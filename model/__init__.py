"""jampll sampled model: the analog macro once per reference cycle, fitted at each corner to the
project's block benches (fit.py), with the loop's gain (loop.py), the filter's sizing (filter.py),
the controller's constants (pkg.py) and the model bench (bench.py)."""

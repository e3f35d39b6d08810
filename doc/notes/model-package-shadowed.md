# Model bench's script hid the model package

## Cause

The model bench was first written as benches/model.py. The oscillator and loop benches put benches/ ahead of the project root on their module path, so once that file existed, `from model import ngspice` found the script instead of the package and stopped on a circular import. vco.py failed this way as soon as the file was placed.

## Fix

The bench is benches/model_bench.py, and the sign-off configuration runs it under that name. No script in benches/ takes the name of a package of the project.

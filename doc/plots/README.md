# Plots

The plots here are generated files. `spectrum_tt.png` is written by `make sine`
(`python -m smashadc.sine ... --plot`) from the codes of a tt sine run, and shows the
spectra of D1 alone and of D1+D2 with the SNDR of each in 8 kHz. The committed copy was
made by that command from the codes of the tt sine in the sign-off run named in the
README's table of results.

`loop1_layout.png` is written by `make layout-png` (`scripts/layout_png.py`) from the GDS
that `make layout` draws with `layout/loop1.tcl`, and shows the drawn first integrator.

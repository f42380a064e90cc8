# Plots

The plots here are generated files. `spectrum_tt.png` is written by `make sine`
(`python -m smashadc.sine ... --plot`) from the codes of a tt sine run, and shows the
spectra of D1 alone and of D1+D2 with the SNDR of each in 8 kHz. The committed copy was
made by that command from the codes of the tt sine in the sign-off run named in the
README's table of results.

`loop1_layout.png` is written by `make layout-png` (`scripts/layout_png.py`) from the GDS
that `make layout` draws with `layout/loop1.tcl`, and shows the drawn first integrator.

`model_sndr_tt.png`, `model_sndr_slow_cold.png` and `model_sndr_fast_hot.png` are written
by `make plots-model` (`python -m smashadc.model --parameters ... --plot`) from the
parameter files that the model bench of a sign-off run leaves in its folders, and show the
model's SNDR in 8 kHz against input level. `dc_transfer.png` is written by `make plots-dc`
(`scripts/plot_dc.py`) from the dc_transfer runs of a sign-off run, and shows each corner's
distance of the five DC points from the line through the end points, and the model's
difference from the transistors. The committed copies come from the sign-off run named in
the README's table of results.

* run at tt, 1.2 V, 27 C
.param vdd=1.2
* made-up run folder for tests/test_datasheet_plots.py

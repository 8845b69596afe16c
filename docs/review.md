# Review table

The findings of the design review of the plan (the design review, serious findings DR1 to DR4)
with the test or run that shows each holds in this design. A figure names its run; all are on
the schematic. Runs not yet made are said to be so.

| finding | what shows it | status |
|---|---|---|
| DR1: S1 never turns on with its gate-boost PMOS on IN | pump_switch has the CTL port, PHI2 for S1; the pump and headroom benches print each switch's mean \|Vgs\| over its conduction window; row s1_conduction_vgs holds S1 at 0.9 V or more at tt and ss_cold | see the results table of the README |
| DR2: the compact model omits drivers, fixed currents and the divider | the compact model is not built yet | pending (signoff/pending) |
| DR3: gate-oxide overstress of S2 to S4 at power-up | the startup bench prints hv_vmax, the worst of \|Vgs\|, \|Vgd\|, \|Vds\| and well-to-gate of the five switches over the whole start-up; row startup_hv_stress holds it to 3.3 V at tt, ss_cold and ff_hot. The soft start of the plan was found not to move charge (design notes, note 3) and was dropped | see the results table of the README |
| DR4: CI time | the regulation bench's simulated cycles and wall time are recorded in the README; the controller was cut to 12 cells (design notes, note 5) | measured: above the 1 s a cycle of the plan; see the README |

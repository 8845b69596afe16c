Second review of the plan
=========================

Cases found by reading the plan, each checked by the shortest run that shows it.

Case 1: the unboosted soft start moves no charge
------------------------------------------------

The plan held BST1 and BST2 high for 64 cycles after enable. With BST high, S1's gate lands at
no less than \|Vth\| while its source is VDD, and S2 to S5's gates land at IN low + \|Vth\|, so
no switch reaches its threshold while VDD is below 2 \|Vth\|. The case held: in the pump bench
at tt (bench clocks, 200 pF, 50 uA, from 0 V) VOUT fell to -0.70 V during the 64 unboosted
cycles. A precharge diode from VDD to N1 did not help, since S2 to S5 stay off as well.

What was done: the boost is enabled with the clock gate, and the stress that the soft start was
to prevent was measured instead of assumed: boosting from 0 V, the worst hv device voltage of the
pump core was 1.99 V at tt, 2.18 V at ff_hot and 1.67 V at ss_cold (pump core, bench clocks,
10 us). The startup bench of the whole macro prints the worst hv device voltage over the whole
start-up and the project's row startup_hv_stress holds it to 3.3 V at tt, ss_cold and ff_hot.
See the design notes, note 3.

cd spec/startup/ss_cold && stdbuf -oL ngspice -b run.sp

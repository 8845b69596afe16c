cd spec/regulation/tt && stdbuf -oL ngspice -b run.sp

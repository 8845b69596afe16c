cd spec/trim/tt_vdd_1.08_temp_0 && python3 tools/trim_bench.py

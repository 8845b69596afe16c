cd spec/logic/tt && python3 tools/logic_bench.py

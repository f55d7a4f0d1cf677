python3 benches/bench.py

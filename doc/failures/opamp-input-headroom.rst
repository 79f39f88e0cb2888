Op-amp input pair without tail headroom at slow_cold
====================================================

At ss and -40 C the lvt input pair's source-gate voltage at W/L 5 was 0.78 V, which with the input at
0.82 V left nothing for the tail in 1.62 V. The pair is W=400 L=5, which leaves 0.20 V across the
tail there.

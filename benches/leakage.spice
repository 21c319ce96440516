* leakage shot noise: 2kT/(q 1nA) at every temperature, AC-coupled
rleak in nleak 51.73meg tc1=3.3317e-3
cleak nleak vssq_w 1

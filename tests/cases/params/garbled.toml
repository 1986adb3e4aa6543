status = "assumed"
basis = "garbled on purpose"
[nbti
a = 2.62e-5

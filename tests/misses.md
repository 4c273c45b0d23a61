# Listed misses

Test cases that fail and stay in the suite, and weaknesses found by probes or by reasoning that no test shows yet, are listed here. None of them fails CI.

No case is listed. The failing cases found by reasoning in the plan (P1 to P3 and Q1 to Q18) concern blocks that are not built yet, and they stand in the design review table with the bench that will cover each.

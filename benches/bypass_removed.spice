* caystack bypass branch left out: the same ports with nothing behind them
.subckt pa_bypass LP_IN RFOUT S1_ON S2_ON IBIAS VSTACK VDDM VDDL VSS
.ends pa_bypass

* Stand-in column with known sense input capacitances
.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL PRE SAE VREF Q VDD VDDSA VSS
crbl rbl VSS {c_rbl}
ccref cref VSS {c_cref}
* slow leaks, so the drift correction has something to take out
rrbl rbl VSS {r_leak}
rcref cref VDD {r_leak}
* precharge both inputs while PRE is high
sprecharge VDD rbl PRE VSS switch_model
sref VREF cref PRE VSS switch_model
.model switch_model sw vt=0.9 vh=0 ron=100 roff=1e15
rq Q VSS 1meg
.ends

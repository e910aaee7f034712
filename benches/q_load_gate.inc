* ==============================================================================
* q_load_gate.inc : Q loads, a flip-flop D input and 10 fF each
* ==============================================================================
* sg13g2_dlygate4sd1_1 has the same 420n/420n input pair as the D pin of
* sg13g2_dfrbp_1, at a quarter of the devices.

XLQ0  qload0  q0  vio 0 sg13g2_dlygate4sd1_1
XCWQ0  q0  0 cparasitic c=10f
XLQ1  qload1  q1  vio 0 sg13g2_dlygate4sd1_1
XCWQ1  q1  0 cparasitic c=10f
XLQ2  qload2  q2  vio 0 sg13g2_dlygate4sd1_1
XCWQ2  q2  0 cparasitic c=10f
XLQ3  qload3  q3  vio 0 sg13g2_dlygate4sd1_1
XCWQ3  q3  0 cparasitic c=10f
XLQ4  qload4  q4  vio 0 sg13g2_dlygate4sd1_1
XCWQ4  q4  0 cparasitic c=10f
XLQ5  qload5  q5  vio 0 sg13g2_dlygate4sd1_1
XCWQ5  q5  0 cparasitic c=10f
XLQ6  qload6  q6  vio 0 sg13g2_dlygate4sd1_1
XCWQ6  q6  0 cparasitic c=10f
XLQ7  qload7  q7  vio 0 sg13g2_dlygate4sd1_1
XCWQ7  q7  0 cparasitic c=10f
XLQ8  qload8  q8  vio 0 sg13g2_dlygate4sd1_1
XCWQ8  q8  0 cparasitic c=10f
XLQ9  qload9  q9  vio 0 sg13g2_dlygate4sd1_1
XCWQ9  q9  0 cparasitic c=10f
XLQ10 qload10 q10 vio 0 sg13g2_dlygate4sd1_1
XCWQ10 q10 0 cparasitic c=10f
XLQ11 qload11 q11 vio 0 sg13g2_dlygate4sd1_1
XCWQ11 q11 0 cparasitic c=10f
XLQ12 qload12 q12 vio 0 sg13g2_dlygate4sd1_1
XCWQ12 q12 0 cparasitic c=10f
XLQ13 qload13 q13 vio 0 sg13g2_dlygate4sd1_1
XCWQ13 q13 0 cparasitic c=10f
XLQ14 qload14 q14 vio 0 sg13g2_dlygate4sd1_1
XCWQ14 q14 0 cparasitic c=10f
XLQ15 qload15 q15 vio 0 sg13g2_dlygate4sd1_1
XCWQ15 q15 0 cparasitic c=10f

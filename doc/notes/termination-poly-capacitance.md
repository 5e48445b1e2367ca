# Poly capacitance of the termination

Six 5.73 um wide high-resistance poly resistors put 22 fF on the receiver pad. Five 2.85 um wide ones give the same 50 ohm, heads included, with 4.5 fF.

# Unpaired low bits of the delay code

The first placement put bit 4 only on odd stages and bits 3 to 0 only on even stages. An NMOS-switched capacitor loads a falling edge more than a rising one, so the step from 15 to 16 moved the delay by 149 ps and the duty cycle to 60/40. Stages now pair up, each pair takes one bit, and bit 0 is a half unit in each of the last two stages.

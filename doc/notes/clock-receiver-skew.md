# Clock receiver skew and duty cycle

With one weak cross-coupled pair the skew between cka and ckb was 25 to 40 ps and the duty cycle 47 to 52 %, and both moved with the first inverter's trip point. Two cross-coupled pairs, at the second and third stages, hold the skew within 5.5 ps over that trip point.

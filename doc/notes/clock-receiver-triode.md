# Clock receiver pair in triode

The first cut of rx_ckrx used a low-threshold PMOS pair with its body on its source and a standard NMOS mirror. At the 0.1 V input common mode the pair sat in triode, the converter swung only about 0.2 V, and the delay was 670 ps. The pair is now a standard PMOS pair with its body on vdd, which raises its threshold and keeps it saturated, over a low-threshold NMOS mirror.

# Low-threshold PMOS length

pfet_01v8_lvt has no model bin at L=0.15, and ngspice stops with 'could not find a valid modelname'. Its minimum length in the kit is 0.35 um.

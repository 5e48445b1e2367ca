# Late rising edge of the NMOS pull-up

The pad's rising edge came 52 ps after its falling edge, because the NMOS pull-up conducts only once its gate rises a threshold above the pad. A strong PMOS in the pull-up predriver and a larger outb inverter bring the difference under 20 ps.

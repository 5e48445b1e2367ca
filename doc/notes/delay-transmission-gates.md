# Transmission-gate load switches

Transmission-gate load switches were tried in a 12-stage test. A code change perturbed the edges in flight by up to 190 ps, and the chain was slower at ss, so the loads keep NMOS switches.

# Current-steering offset trim

A current-steering trim gave a 12 to 16 mV step with 32 mV of memory, because the switched capacitance of its legs, not the steered current, set the offset. A coarse and fine current trim charged its two nodes at different rates and gave +50 mV at code 32. The trim is now binary NMOS varactors on one integrating node.

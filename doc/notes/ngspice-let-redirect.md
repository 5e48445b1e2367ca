# Comparison in a control block

In an ngspice .control block, let x = a > b takes the > as an output redirection and writes a file named b. Comparisons use gt and lt.

* VREF fed through 10 kOhm into a resistive load in place of the core
vrefsource refsource 0 1.2
rref refsource vref 10k noisy=0
rload vref 0 {rload}

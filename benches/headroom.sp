Schimix headroom: operating point of the chain for the core's saturation margins
.include chain.spice
.param amp=10m alo=0.4
.end

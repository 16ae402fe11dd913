Schimix device_voltage: the chain at the highest LO drive, for the core devices' terminal voltages
.include chain.spice
.param amp=10m alo=0.45
.end

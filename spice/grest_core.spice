* grest_core: bootstrapped switch, hold capacitor and unity-gain buffer
.subckt grest_core vin vhold vout sample ibias vbn vbp trima trimb vdd vss
xswitch vin vhold sample vdd vss grest_bootswitch
xhold vhold vss grest_holdcap
xbuffer vhold vout vout ibias vbn vbp trima trimb vdd vss grest_buffer
.ends grest_core

* sampling load of the ADC on the driver's output
.subckt adc_load in vss
* scaled by cap_scale like every other capacitor, because the sampling capacitor takes the same 20 % spread over corners
Cadc in vss {50f*cap_scale}
.ends adc_load

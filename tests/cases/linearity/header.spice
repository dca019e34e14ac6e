* no models, the arrays of these cases hold ideal capacitors
.temp 27

* res_xhigh_po loses its temperature coefficient in ngspice, so the cells scale its
* length by the kit's coefficients at xhigh_temp: set it to the run's temperature
alterparam xhigh_temp = $temp
reset

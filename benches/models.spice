* Bridge models
.model ola_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model ola_to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

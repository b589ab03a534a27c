* The cells of bench idle
* pa_rf
* pa_bias
* pa_gate

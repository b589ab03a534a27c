* The cells of bench idle
* pa_rf, extracted by Magic
* pa_bias, extracted by Magic
* pa_gate

* The cells of bench pdvc_pump
* pdvc_pump, extracted by Magic

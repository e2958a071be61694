* The cells of bench model
* pdvc_pump, extracted by the project
* vco

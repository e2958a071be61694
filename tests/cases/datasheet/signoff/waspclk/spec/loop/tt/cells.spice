* The cells of bench loop
* pdvc_pump, extracted by the project
* vco

* The cells of bench pump
* pdvc_pump, extracted by the project

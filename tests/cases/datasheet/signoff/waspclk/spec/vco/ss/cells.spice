* The cells of bench vco
* vco

set_layer_rc -layer M4 -resistance 2.03O83E-02 -capacitance 1.89434E-01

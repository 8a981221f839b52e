* The cells of bench unit_switch
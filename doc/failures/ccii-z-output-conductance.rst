Shift from the Z sink's output conductance
==========================================

With Z 0.27 V above X, the Z sink's output conductance gave -0.67 nA of imbalance and -0.84 mV of
shift. The X and Z sinks are cascoded from ncas, with 8/1 cascodes and a three-device ncas diode
so that the sinks keep their saturation margin.

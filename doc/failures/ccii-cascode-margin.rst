CCII source lost its saturation margin
======================================

After the sources moved to a lower gm/ID, xsrcx had only 4 mV of VDS above VDSAT at tt, because the
cascode gate left too little drop. The pcas diode was changed to w=0.42 l=20, which lowers the
cascode gate.

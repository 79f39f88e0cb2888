Sequencer counted short
=======================

byp fell after 99 or 100 clock edges instead of 102. An adc_bridge with in_low below in_high gives
an unknown level between its thresholds, and a 0 to X to 1 sequence counts as two rising edges in
Verilog. Both thresholds are now vdd/2.

Multiplier saturated while the bypass is closed
===============================================

During start-up vout rises by 1.2 V in about 150 us through the closed bypass, and the base
capacitor carries that edge onto X. The X sinks can sink only about 0.3 uA through their 1 Mohm
degeneration, far below the 1.2 uA of capacitor current, so X rises to about 1.07 V at slow_cold
and takes until about 0.8 ms to return to vref_y. Meanwhile the Z copy rails the chain, and OTA4
sinks about 6 uA from vout through the bypass, so vout sits 13 mV below vbg and vbg 14 mV below its
final value. With the bias units at 200 nA, core_ms at slow_cold became 0.963 ms against 1 ms,
because vbg reached its 1% band only as X recovered.

A switch that held X at vref_y while byp is high was tried and rejected. The conveyor's offset
then turned its sinks off, and the chain railed the other way, with vout 12 mV above vbg and
core_ms 1.013 ms. The op-amp's output load was raised from 12 to 16 uA at tt, which gives
core_ms 0.936 ms at slow_cold. The saturated state itself remains and ends before the bypass
opens at every locked corner.

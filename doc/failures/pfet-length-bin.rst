pfet_01v8 with L above 20 um has no model
=========================================

A pfet_01v8 of l=24 stopped ngspice with no model, because the kit's bins end at L = 20 um. Every
device is kept at L of 20 um or less, and longer devices are made of series stacks.

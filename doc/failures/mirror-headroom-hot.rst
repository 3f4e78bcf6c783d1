==============================================
Supply rejection fell to 29 dB at ff_hot
==============================================

Symptom
=======

The psr bench at ff_hot with a 1.6 V input read 29.2 dB at 10 kHz, and the
loop bench gave only 47 dB of DC loop gain at 10 mA there.

Cause
=====

At 10 mA the sensed excess raises the cascode branch current from 0.25 uA to
about 3 uA. The pfet cascodes (8 um by 0.5 um) were in moderate inversion, so
their Vsg rose by about 0.16 V and left 0.11 V across the mirror, whose
saturation voltage was 0.42 V. The mirror went into triode, the output
resistance on the pfet side collapsed, and the amplifier's gain with it.

Fix
===

The pfet cascodes are now 32 um by 0.5 um, weakly inverted at 3 uA, and the
cascode bias diode is 0.5 um by 3 um, which leaves about 0.4 V across the
mirror. The psr bench then reads 51.1 dB at ff_hot, 51.8 dB at tt, 50.0 dB at
ss_hot and 53.1 dB at ss_cold, all at 1.6 V (schematic, psr bench run
through the project's corner headers).

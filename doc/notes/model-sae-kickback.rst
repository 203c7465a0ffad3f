Model differential low by the SAE kick
======================================

The first far-read deck of the model held SAE low and read the far-cell differential at the sense times. At
tt_1v20_25c it gave 22.5 mV at the core's code-0 window of 190.8 ps, where the ladder deck gives 25.0 mV, and it
stayed about 2.5 mV low at every code. Up to 40 ps ahead of SAE the two curves agree within 0.4 mV at code 0. The
difference comes from SAE itself, which kicks charge into the bitlines through the amplifier as it rises, and
the ladder deck takes its differential at SAE 50%.

The deck now holds two extracted far columns, each with its own SAE from a kit delay gate (an edge close to
the SAE driver's) and the input stage and SAE gates of its output latch. A first run finds WL15 and the delay of
each SAE driver, and a second places the two SAE edges at the code-0 and code-3 sense times of the blocks. The
model's slew and dead time are the line through the two differentials at SAE 50%. A least-squares line over the
whole range, as used before, lies 2 mV below the core at code 0, because the differential bends upward there.

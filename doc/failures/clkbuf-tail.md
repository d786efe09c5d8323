# Clock buffer: tail mirror starved under an LVT pair

With a 32-fin LVT pair the tail node sat at 0.16 V below the 0.65 V phase high. The RVT tail mirror gives only about 8.5 uA a fin there instead of its 10 uA, and the pair's on side ran close to triode. The CML node swung 0.37 V instead of the planned 0.45 V, and the latch clock 342 mV at tt.

A 48-fin pair lifted the tail to 0.18 V in LVT and to 0.2 V in SLVT. With 650 ohm loads the latch clock then reached only 326 mV at ff_hot, which is too close to the 300 mV floor.

The buffer now has a 48-fin SLVT pair, a 70-fin tail and 750 ohm loads. The latch clock swings 404 mV at tt and 365 mV at ff_hot.

Packet step after the frame's pause
===================================

The first discharge bench took the packet step from the 16 packets that follow a frame's reset,
samples and settle. The mirror cools in those eight idle cycles and the first packets after them
are short, so the step read 0.75 mV where packets in steady running give 0.81 mV, and the trim
check that followed, run on warm packets, disagreed with the trim law by 14%.

The packet step is now taken from packets that follow the warm-up directly, with NINT lifted
near VDD, where every count ends. The charge that the cooled mirror loses at the start of each
count is a pedestal, and it stays in the conversion bench's figures.

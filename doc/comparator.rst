Comparator
==========

The comparator is a leading-edge timing comparator. The first stage of its preamplifier holds the signal pair and a threshold pair driven from THP/THN, so it switches when VINP - VINN exceeds VTHP - VTHN. Cherry-Hooper gain stages follow, and a last stage converts to CMOS around a switching point that tracks the preamplifier's common mode, to the single-ended output STOP.

The block is not built yet. The rules below bind its design and benches when it is.

Rules
-----

- THP/THN have a stated common mode relative to the post-amplifier's output common mode, with a tolerance. The threshold bench runs at both ends of that tolerance, with the post-amplifier's output common mode taken over its corners and temperatures.
- STOP is held low from PD assertion until the preamplifier and the replica bias have settled after release. The startup and powerdown benches hold the input below threshold and fail on any STOP edge.

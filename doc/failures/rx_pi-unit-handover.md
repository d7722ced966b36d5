# rx_pi: the unit slice handed over in two halves

In the first Gray code path the unit slice of a bank turned off from the master latches, half a divided cycle before that bank's polarity flipped, and the other bank's unit slice turned on half a cycle after it. A code 13 to 17 and back run at tt showed the step from 15 to 16 as +1.4 ps followed by −0.45 ps one divided cycle later, and the step from 16 to 15 as the mirror image. For that cycle the Q bank held 15 units with the I bank empty, and a 15-unit bank alone sits 0.45 ps later than the 16-unit one, so the phase briefly moved the wrong way.

The unit slice now moves from one bank to the other on the same edge as the weights. It is the polarity that moves half a cycle apart: it takes the new code from the master latches when its bank leaves zero weight, and from a late latch when its bank reaches zero, through a majority gate of gray4, its late copy and gray5 (gray5, its late copy and gray4 inverted for the Q bank). The same run then showed each of these steps as one move of 0.95 to 1.1 ps.

TopMetal1 corner at the dummy capacitors
========================================

Each dummy capacitor ties its top plate to its bottom plate through a TopMetal1 bridge and
TopVia1 beside the plate. In the first layout the bridge met the plate 0.42 um below the plate's
edge, and KLayout's deck reported TopMetal1 width errors (TM1.a) at all 40 dummies and spacing
errors (TM1.b) between the bridge and the next column's top plate, 1.47 um away.

Cause: the deck measures width corner to corner (Euclidean), and the bridge's top corner was
1.28 um from the plate's bottom corner. The bridge also reached too close to the neighbour.

Fix: the bridge's lower edge is level with the plate's and the bridge is 1.8 um tall, with the
TopVia1 moved up to stay 0.42 um inside it. It ends 1.66 um from the next top plate.

Contacts of the vpd feed resistor
=================================

The vpd feed is a res_generic_po 20 um wide and 2 um long, 4.8 ohm of body. The kit's model and capacitance-only extraction both leave out its poly contacts, which Magic counts at 152 ohm each. With a single contact column on each head, about 58 contacts, the heads would have added 2.6 ohm each and doubled the feed, which slows the recovery of vpd after each transition of the pre-drivers.

Fix: the heads are 3 um long with eight contact columns, 464 contacts each, so they add 0.66 ohm in all and the feed is 5.48 ohm. The layout script prints this total.

# Contacts lost when metal was painted over them

The first bitcell drawn by `layout/column.tcl` showed li.5 errors (local interconnect overlap of
a diffusion contact) on its contacts, although the li was drawn 0.08 um past each contact.

Cause: in Magic a contact type spans two planes. Painting li, met1 or met2 over an existing
contact replaces the contact on that plane, so the cut was left on one plane only.

Fix: every shape goes into a queue and is painted at the end in layer order, wells and
diffusion first, then poly and metals, then contacts and vias last.

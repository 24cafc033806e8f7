"""Damage for the tests: copies of layouts, netlists and networks made wrong on purpose,
each in a test folder, so that a check can be seen to fail.  Nothing under src/ plants a
fault; the committed files are only read.

  magedit   edits of .mag text (rects removed, added, cut; labels exchanged)
  networks  wrong copies of switch networks (select/data swapped, net cut, inverter dropped)
  patching  deliberate test bugs (tests/patches/*.patch) applied to a copy of src/, run from it
  block     routed DEFs damaged: a net's wires removed, a narrow met1 wire, a tap removed
  placed    a 32-bit design's DEF damaged: C16 unrouted, a cell without diffusion contacts
  cells     the leaf-cell faults (a)-(g) on copies of cell layouts, and their runner
  slices    every slice's C2 cut, pass output without contacts, one of two mcons removed
  macro     a built macro's copy: a carry cut at a column slice, a block's pass output opened
  lvs       a cell's or slice's CDL copy edited: W / L past or inside 1 %, ports swapped
"""

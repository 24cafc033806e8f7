# mirror4: the mapper's choices

Written by `make run` (`umpassadder run`) from the mapping alone (`src/umpassadder/slices/mapping.py` for the style rule, `slices/cellplan.py` for the cells and the shared select inverters).  Loads: our typical-corner Liberty's pin capacitances.

Static CMOS mirror adders: no pass nodes, nothing to choose.

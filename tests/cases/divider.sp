* divider with a known answer
Vsupply top 0 1.8
Rupper top middle 3k
Rlower middle 0 1k
Cload middle 0 1p
.end

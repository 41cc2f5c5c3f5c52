magic
tech sky130A
timestamp 0
use loirx_buf  xbuf
timestamp 0
transform 1 0 2000 0 1 0
box 0 0 500 200
use loirx_px  xpx0
timestamp 0
transform 1 0 0 0 1 14200
box 0 0 4000 2000
use loirx_px  xpx1
timestamp 0
transform 1 0 0 0 1 12200
box 0 0 4000 2000
use loirx_px  xpx2
timestamp 0
transform 1 0 0 0 1 10200
box 0 0 4000 2000
use loirx_px  xpx3
timestamp 0
transform 1 0 0 0 1 8200
box 0 0 4000 2000
use loirx_px  xpx4
timestamp 0
transform 1 0 0 0 1 6200
box 0 0 4000 2000
use loirx_px  xpx5
timestamp 0
transform 1 0 0 0 1 4200
box 0 0 4000 2000
use loirx_px  xpx6
timestamp 0
transform 1 0 0 0 1 2200
box 0 0 4000 2000
use loirx_px  xpx7
timestamp 0
transform 1 0 0 0 1 200
box 0 0 4000 2000
<< end >>

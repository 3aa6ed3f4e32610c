# Routed block settings

# Folders and files
set block_dir [expr {[info exists ::env(BLOCK_DIR)] ? $::env(BLOCK_DIR) : "build/block"}]
set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set liberty lib/rampart_typ_1p20V_27C.lib

# Threads, all of the machine's unless BLOCK_THREADS says otherwise
set threads [expr {[info exists ::env(BLOCK_THREADS)] ? $::env(BLOCK_THREADS) : [exec nproc]}]

# Rows and their utilization
set rows [expr {[info exists ::env(BLOCK_ROWS)] ? $::env(BLOCK_ROWS) : 3}]
set utilization [expr {[info exists ::env(BLOCK_UTILIZATION)] ? $::env(BLOCK_UTILIZATION) : 0.7}]

# Space between core and die, in um. It is whole sites across and a whole row
# high, so that the cells' Metal2 tracks and the block's agree.
set margin_x_um 10.08
set margin_y_um 12.6

# Power ring, in um, and the rails it feeds, as wide as the cells' VDD rail
set ring_width 1.6
set ring_spacing 1.0
set ring_offset 1.0
set rail_width 0.72

# Target density of the global placer
set density 0.7

# Tracks and the layers of the signal nets. Metal1 is the cells' own, and
# Metal2 is crossed by every row's bias tracks.
set track_layers {Metal1 Metal2 Metal3 Metal4 Metal5}
set signal_layers Metal2-Metal4

# Seed of the router
set seed 42

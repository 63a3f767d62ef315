# ------------------------------------------------------------------
# settings.tcl    site, tap, fill and strap values of the ivsleep rows
# ------------------------------------------------------------------
# Row template values come from build/template/ivsleep_16t.tcl (::ivs).
set ivsleep_site      $::ivs(site_name)
set ivsleep_tap       ivsleep_tap
set ivsleep_fill      {ivsleep_fill_4 ivsleep_fill_1}
set ivsleep_layers    met1-met4

# No diffusion may lie more than 15 um from a tap; a tap column every 59
# sites (27.14 um) keeps every cell within half of that.
set ivsleep_tap_sites 59

# ---- straps ------------------------------------------------------
# One group of four met4 straps every strap_pitch: VGND, VPWR, VDD and
# KVDD, strap_step apart.
set strap_width       1.20
set strap_pitch       25.30
set strap_offset      2.00
set strap_step        2.76

# ------------------------------------------------------------------
# floorplan_40.tcl    RETDFF_1 on one P and one N strip
# ------------------------------------------------------------------
# Read left to right: master, clock buffers, RETQ latch, slave and
# restore driver, then the Q and slave output inverters feeding the
# balloon on KVDD, and the balloon's RETN inverter. Each slot is a lane
# of li1: a node (n) between gates, a gate (g), or a break (b) between
# two diffusions. A node names its P and N nets ("x" for a series node
# with no contact, "-" for no diffusion), a gate its P and N gate nets.
# The track lists give the met1 tracks that the lane reaches on its P
# and N side. On a gate a "p" track takes a poly contact with no met1,
# and a track over a strip (below 4 or above 11) is reached by li1 from
# the nearest poly contact of the lane. A sixth field on a node sets
# its least distance to the gates beside it.
#
# Each stack is ordered so that the P and N gates of a column share
# their net wherever the circuit allows. Where a lane holds two gate
# nets, the P net's contact sits two tracks or more above the N net's,
# so m2, D, rq, RETN and retnb take a second track where they appear on
# both sides, joined at a full lane of their own or at a gate with two
# contacts.
set x0 0.305

set slots {
    {k pmos    nmoslvt}

    {n rqb   VGND  {14}     {}}
    {g ckp   ckp   {8}      {}    1.26 0.42}
    {n rin   x     {10}     {}}
    {g RETN  RETN  {5}      {}    1.26 0.42}
    {n VPWR  x     {}       {}}
    {g rq    rq    {4}      {}    0.42 0.42}
    {n x     rqb   {}       {1}}
    {g ckn   ckn   {6}      {}    0.42 0.96}
    {n rqb   rin   {14}     {10}}
    {g RETN  RETN  {5}      {}    0.84 0.96}
    {n VPWR  VGND  {}       {}}
    {g rqb   rqb   {7p 14 1} {}   1.26 0.96}
    {n rq    rq    {4 3 13} {}}
    {b}

    {n ckn   ckn   {6}      {}}
    {g CLK   CLK   {7p}     {}    1.50 1.00}
    {n VPWR  VGND  {}       {}}
    {g ckn   ckn   {6}      {}    1.50 1.00}
    {n ckp   ckp   {8}      {}}
    {b}

    {n db    db    {12 2}   {}}
    {g D     D     {9 4}    {}    0.96 0.64}
    {n VPWR  VGND  {}       {}}
    {g m2    D     {7}      {4}   0.42 0.64}
    {n x     db    {}       {2}}
    {g ckn   ckn   {6}      {}    0.42 0.64}
    {n m1    m1    {10}     {}}
    {g ckp   ckp   {8}      {}    0.84 0.42}
    {n db    x     {12}     {}}
    {g D     m2    {9}      {7}   0.96 0.42}
    {n VPWR  VGND  {}       {}}
    {g m1    m1    {10}     {}    0.96 0.64}
    {n m2    m2    {7}      {}}
    {b}

    {n Q     Q     {}       {}}
    {g s1    s1    {9}      {}    0.96 0.64}
    {n VPWR  VGND  {}       {}}
    {g m2    s2    {7}      {4}   0.84 0.42}
    {n x     x     {}       {}}
    {g ckn   ckn   {6}      {}    0.84 0.42}
    {n sp    sn    {12}     {2}}
    {g ckp   ckp   {8}      {}    0.42 0.64}
    {n x     x     {}       {}}
    {g s2    m2    {10}     {7}   0.42 0.64}
    {n VPWR  VGND  {}       {}}
    {g b1    b1    {8}      {}    0.42 0.42}
    {n x     x     {}       {}}
    {g rq    rqb   {9p 13}  {5p 1} 0.42 0.42}
    {n s1    s1    {9}      {}}
    {g rqb   rq    {9p 14}  {5p 3} 0.84 0.64}
    {n sp    sn    {12}     {2}}
    {b}

    {n VPWR  VGND  {}       {}}
    {g s1    s1    {9}      {}    0.84 0.64}
    {n s2    s2    {10 4}   {}}

    {k pmoshvt nmos}
    {g retnb RETN  {7}      {5}   0.64 0.64}
    {n b1    b1    {8}      {}}
    {g b2    b2    {10}     {}    0.42 0.42}
    {n x     x     {}       {}}
    {g RETN  retnb {9}      {7}   0.42 0.42}
    {n KVDD  VGND  {}       {}}
    {g b1    b1    {8}      {}    0.42 0.42}
    {n b2    b2    {10}     {}}
    {b}

    {n retnb retnb {7}      {}}
    {g RETN  RETN  {9 5}    {}    0.42 0.42}
    {n KVDD  VGND  {}       {}}
}

# signal pins (lane net, track), and the balloon and slave storage nodes
set pins {
    CLK  in   7
    D    in   9
    RETN in   5
    Q    out  2
}
set probes {b1 13 b2 8 s1 8 s2 7}

array set level {
    ptop      4.90
    nbottom   0.56
}

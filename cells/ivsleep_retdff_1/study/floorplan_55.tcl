# ------------------------------------------------------------------
# floorplan_55.tcl    RETDFF_1 floor plan as first drawn, 55 sites
# ------------------------------------------------------------------
# Every contacted node sits 0.345 um from its gates, as the first
# generator placed them.
set space(contact) 0.345
set space(notch)   0

# One P strip under VPWR and one N strip over VGND, read left to right:
# master, clock buffers, slave, slave output and restore, RETQ latch,
# then the balloon on KVDD. Each slot is a lane of li1: a node (n)
# between gates, a gate (g), or a break (b) between two diffusions. A
# node names its P and N nets ("x" for a series node with no contact,
# "-" for no diffusion), a gate its P and N gate nets ("-" for no
# device). The track lists give the met1 tracks that the lane reaches
# on its P and N side. On a gate a "p" track takes a poly contact with
# no met1, and a track over a strip (below 4 or above 11) is reached by
# li1 from the nearest poly contact of the lane.
#
# The P and N chains are ordered so that each clock, rq and rqb gate
# of one side sits over the gate of the same net on the other, and the
# poly runs through. Where a lane still holds two nets, the P net's
# contact sits two tracks or more above the N net's. Node and gate
# lanes sit 0.345 um apart, series nodes 0.23 um, and the end nodes of
# two diffusions 0.52 um (gap). A sixth field on a node widens it,
# where the lanes beside it hold contacts on neighbouring tracks.
set x0    0.405
set gap   0.52

set slots {
    {k pmos    nmoslvt}

    {n VPWR  VGND  {}       {}}
    {g D     m2    {8}      {6}   1.00 0.42}
    {n db    x     {13}     {}}
    {g ckp   ckp   {5}      {}    0.84 0.42}
    {n m1    m1    {7}      {}}
    {g ckn   ckn   {4}      {}    0.42 0.64}
    {n x     db    {}       {13}}
    {g m2    D     {10}     {8}   0.42 0.65}
    {n VPWR  VGND  {}       {}}
    {g m1    m1    {7}      {}    1.00 0.65}
    {n m2    m2    {6 10 8} {}    0.46}
    {b}

    {n ckn   ckn   {4}      {}}
    {g CLK   CLK   {7p}     {}    1.00 0.65}
    {n VPWR  VGND  {}       {}}
    {g ckn   ckn   {4}      {}    1.00 0.65}
    {n ckp   ckp   {5}      {}    0.46}
    {b}

    {n VPWR  VGND  {}       {}}
    {g m2    s2    {8}      {6}   0.84 0.42}
    {n x     x     {}       {}}
    {g ckn   ckn   {4}      {}    0.84 0.42}
    {n sp    sn    {12}     {2}}
    {g ckp   ckp   {5}      {}    0.42 0.64}
    {n x     x     {}       {}}
    {g s2    m2    {11}     {8}   0.42 0.64}
    {n VPWR  VGND  {}       {}}
    {b}

    {n -     VGND  {}       {}}
    {g -     b1    {}       {7p 13} 0  0.42}
    {n sp    x     {12}     {}    0.46}
    {g rqb   rqb   {4p 1}   {}    0.84 0.42}
    {n s1    s1    {8}      {}}
    {g rq    rq    {4p 3}   {}    0.42 0.64}
    {n x     sn    {}       {2}   0.46}
    {g b1    -     {7p 13}  {}    0.42 0}
    {n VPWR  -     {}       {}}
    {b}

    {n s2    s2    {6 11 9} {}    0.46}
    {g s1    s1    {8}      {}    0.84 0.64}
    {n VPWR  VGND  {}       {}}
    {g s1    s1    {8}      {}    1.00 0.65}
    {n Q     Q     {}       {}}
    {b}

    {n rq    rq    {6 10 3} {}    0.46}
    {g rqb   rqb   {7}      {}    0.84 0.64}
    {n VPWR  VGND  {}       {}}
    {g rq    RETN  {10}     {8}   0.42 0.64}
    {n x     rin   {}       {11}  0.46}
    {g ckn   ckn   {4}      {}    0.42 0.64}
    {n rqb   rqb   {7 1}    {}}
    {g ckp   ckp   {5}      {}    0.84 0.42}
    {n rin   x     {11}     {}}
    {g RETN  rq    {8}      {6}   0.84 0.42}
    {n VPWR  x     {}       {}}
    {g RETN  RETN  {8 12}   {}    0.84 0.42}
    {n rqb   VGND  {7}      {}    0.46}
    {b}

    {k pmoshvt nmos}
    {n b2    b2    {7}      {}}
    {g b1    b1    {10p 13} {}    0.42 0.42}
    {n KVDD  VGND  {}       {}}
    {g -     b2    {}       {7}   0    0.42}
    {n s2    x     {9}      {}}
    {g retnb retnb {4}      {}    0.64 0.42}
    {n b1    b1    {13}     {}    0.46}
    {g RETN  RETN  {10p 12} {}    0.42 0.64}
    {n x     s2    {}       {9}}
    {g b2    -     {7}      {}    0.42 0}
    {n KVDD  VGND  {}       {}    0.46}
    {g RETN  RETN  {10p 12} {}    0.42 0.42}
    {n retnb retnb {4}      {}}
}

# signal pins (lane net, track), and the balloon and slave storage nodes
set pins {
    CLK  in   7
    D    in   8
    RETN in   8
    Q    out  10
}
set probes {b1 13 b2 7 s1 8 s2 6}

array set level {
    ptop      4.90
    nbottom   0.56
}


drc off
load integ1 -force

# drawing helpers, in um on the 5 nm grid

proc q {v} {expr {round($v * 200.0) / 200.0}}
proc um {v} {format %.3fum [q $v]}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y {m1dir v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$m1dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# extent of some layers of a cell, from its origin
proc measure {cell layers} {
    load $cell
    box values -200um -200um 200um 200um
    select area $layers
    set found [select bbox]
    select clear
    load integ1
    set result {}
    foreach v $found {lappend result [expr {$v / 200.0}]}
    return $result
}

# kit devices

array set model {
    n  sky130_fd_pr__nfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    p  sky130_fd_pr__pfet_01v8
    pl sky130_fd_pr__pfet_01v8_lvt
}

# cell, then diffusion centre x and y and gate contact y, from the cell origin
proc fet {kind w l side} {
    global model fetcache
    set key "$kind $w $l $side"
    if {![info exists fetcache($key)]} {
        set top [expr {$side eq "top"}]
        set cell [magic::gencell_makecell sky130::$model($kind) w $w l $l nf 1 m 1 \
            guard 0 topc $top botc [expr {!$top}]]
        lassign [measure $cell ndiff,pdiff,ndc,pdc,nfet,pfet,nfetlvt,pfetlvt] x0 y0 x1 y1
        lassign [measure $cell pc] gx0 gy0 gx1 gy1
        set fetcache($key) [list $cell [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] \
            [expr {($gy0 + $gy1) / 2.0}]]
    }
    return $fetcache($key)
}

proc mim {size} {
    global mimcache
    if {![info exists mimcache($size)]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
        lassign [measure $cell mimcap] cx0 cy0 cx1 cy1
        lassign [measure $cell m4] mx0 my0 mx1 my1
        lassign [measure $cell m3] bx0 by0 bx1 by1
        set mimcache($size) [list $cell [expr {($cx0 + $cx1) / 2.0}] $cy1 [expr {$mx1 - 0.24}] \
            $my0 $by0 $by1]
    }
    return $mimcache($size)
}

# every connection leaves its row as a vertical stub (m2 from devices, m4 from capacitor plates)
# to a horizontal m3 track of its net in the channel above or below; m4 trunks join the tracks
set terminals {}
proc terminal {row net x width ylo yhi dirs {layer m2}} {
    global terminals
    lappend terminals [list $row $net $x $width $ylo $yhi $dirs $layer]
}

proc tap {kind x0 x1 yc} {
    if {$kind eq "n"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x0 [expr {$yc - 0.25}] $x1 [expr {$yc + 0.25}]
    rect $cont [expr {$x0 + 0.15}] [expr {$yc - 0.085}] [expr {$x1 - 0.15}] [expr {$yc + 0.085}]
    rect li [expr {$x0 + 0.05}] [expr {$yc - 0.17}] [expr {$x1 - 0.05}] [expr {$yc + 0.17}]
    rect mcon [expr {$x0 + 0.15}] [expr {$yc - 0.085}] [expr {$x1 - 0.15}] [expr {$yc + 0.085}]
    rect m1 $x0 [expr {$yc - 0.2}] $x1 [expr {$yc + 0.2}]
}

proc fet_height {devices} {
    set top 0
    foreach d $devices {
        lassign $d kind w l
        set gpc [expr {[string index $kind 0] eq "p" ? 0.32 : 0.275}]
        set top [expr {max($top, $w + $gpc)}]
    }
    return [expr {1.1 + $top + 0.6 + 0.25}]
}

proc dirs {letter prefer} {
    if {$letter eq "*"} {return $prefer}
    return $letter
}

# one device after another, gate contact on top, drain left, source right, gate stub left of
# the drain; letters for drain, gate and source (u, d, or * for the row's choice) send each up or down
proc fet_row {row kind x0 y0 devices prefer} {
    set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
    set height [fet_height $devices]
    set yrail [expr {$y0 + $height - 0.25}]
    set x [expr {$x0 + 1.0}]
    foreach d $devices {
        lassign $d dkind w l drain gate source way
        if {$way eq ""} {set way ***}
        lassign [split $way ""] dway gway sway
        lassign [fet $dkind $w $l top] cell dx dy gy
        set xc [expr {$x + $l / 2.0 + 0.885}]
        set yc [expr {$y0 + 1.1 + $w / 2.0}]
        place $cell [expr {$xc - $dx}] [expr {$yc - $dy}]
        set sd [expr {$l / 2.0 + 0.145}]
        set ygate [expr {$yc - $dy + $gy}]
        set xg [expr {$xc - $l / 2.0 - 0.745}]
        via1 [expr {$xc - $sd}] $yc
        via1 [expr {$xc + $sd}] $yc
        rect m1 [expr {$xg - 0.18}] [expr {$ygate - 0.13}] $xc [expr {$ygate + 0.13}]
        via1 $xg $ygate h
        terminal $row $drain [expr {$xc - $sd}] 0.28 $yc $yc [dirs $dway $prefer]
        terminal $row $source [expr {$xc + $sd}] 0.28 $yc $yc [dirs $sway $prefer]
        terminal $row $gate $xg 0.28 $ygate $ygate [dirs $gway $prefer]
        set x [expr {$xc + $l / 2.0 + 0.29 + 0.5}]
    }
    set x1 [expr {$x + 0.5}]
    tap $kind $x0 $x1 [expr {$y0 + 0.25}]
    tap $kind $x0 $x1 $yrail
    rect m1 $x0 [expr {$y0 + 0.05}] [expr {$x0 + 0.4}] [expr {$yrail + 0.2}]
    via1 [expr {$x0 + 0.2}] [expr {$y0 + 0.25}]
    via1 [expr {$x0 + 0.2}] $yrail
    terminal $row $supply [expr {$x0 + 0.2}] 0.28 [expr {$y0 + 0.25}] $yrail $prefer
    if {$kind eq "p"} {
        rect nwell [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y0 + $height + 0.2}]
    }
    return $x1
}

# transmission gates: nfet below with its gate contact at the bottom, pfet above with its gate
# contact on top, a joined on the left and b on the right; an n-tap between the two keeps the
# wide pfets within the latch-up distance
array set tgate_size {tg {2 4} tg2 {4 8} tg4 {8 16}}

proc tgate_height {tiles} {
    global tgate_size
    set h 0
    foreach t $tiles {
        lassign $tgate_size([lindex $t 0]) wn wp
        set h [expr {max($h, $wn + $wp + 3.95)}]
    }
    return $h
}

proc tgate_row {row x0 y0 tiles prefer} {
    global tgate_size
    set wnmax 0
    set wpmax 0
    foreach t $tiles {
        lassign $tgate_size([lindex $t 0]) wn wp
        set wnmax [expr {max($wnmax, $wn)}]
        set wpmax [expr {max($wpmax, $wp)}]
    }
    set yn [expr {$y0 + 1.2}]
    set ywell [expr {$yn + $wnmax + 1.0}]
    set yp [expr {$ywell + 0.65}]
    set yrail [expr {$yp + $wpmax + 0.85}]
    set x [expr {$x0 + 1.8}]
    foreach t $tiles {
        lassign $t size a b c cb way
        if {$way eq ""} {set way **}
        lassign $tgate_size($size) wn wp
        lassign [fet nl $wn 0.15 bottom] ncell ndx ndy ngy
        lassign [fet pl $wp 0.35 top] pcell pdx pdy pgy
        set ycn [expr {$yn + $wn / 2.0}]
        set ycp [expr {$yp + $wp / 2.0}]
        place $ncell [expr {$x - $ndx}] [expr {$ycn - $ndy}]
        place $pcell [expr {$x - $pdx}] [expr {$ycp - $pdy}]
        foreach side {-1 1} net [list $a $b] letter [split $way ""] {
            via1 [expr {$x + $side * 0.22}] $ycn
            via1 [expr {$x + $side * 0.32}] $ycp
            set xl [expr {$x + $side * 0.27}]
            rect m2 [expr {$xl - 0.18}] [expr {$ycn - 0.18}] [expr {$xl + 0.18}] [expr {$ycp + 0.18}]
            terminal $row $net $xl 0.36 $ycn $ycp [dirs $letter $prefer]
        }
        set ygn [expr {$ycn - $ndy + $ngy}]
        rect m1 [expr {$x - 1.0}] [expr {$ygn - 0.13}] $x [expr {$ygn + 0.13}]
        via1 [expr {$x - 0.82}] $ygn h
        terminal $row $c [expr {$x - 0.82}] 0.28 $ygn $ygn {d}
        set ygp [expr {$ycp - $pdy + $pgy}]
        rect m1 [expr {$x - 1.1}] [expr {$ygp - 0.13}] $x [expr {$ygp + 0.13}]
        via1 [expr {$x - 0.92}] $ygp h
        terminal $row $cb [expr {$x - 0.92}] 0.28 $ygp $ygp {u}
        set x [expr {$x + 2.0}]
    }
    set x1 [expr {$x - 0.5}]
    tap n $x0 $x1 [expr {$y0 + 0.25}]
    tap p $x0 $x1 $ywell
    tap p $x0 $x1 $yrail
    rect m1 $x0 [expr {$ywell - 0.2}] [expr {$x0 + 0.4}] [expr {$yrail + 0.2}]
    via1 [expr {$x0 + 0.2}] [expr {$y0 + 0.25}]
    via1 [expr {$x0 + 0.2}] $yrail
    terminal $row vss [expr {$x0 + 0.2}] 0.28 [expr {$y0 + 0.25}] [expr {$y0 + 0.25}] {d}
    terminal $row vdd [expr {$x0 + 0.2}] 0.28 $yrail $yrail {u}
    rect nwell [expr {$x0 - 0.2}] [expr {$ywell - 0.5}] [expr {$x1 + 0.2}] [expr {$yrail + 0.45}]
    return $x1
}

# mim capacitors, top plate up and bottom plate down
set cap_pitch 26.1

proc cap_height {units} {
    set h 0
    foreach u $units {
        if {[lindex $u 0] eq "-"} {continue}
        lassign [mim [lindex $u 0]] cell cx ctop sx my0 by0 by1
        set h [expr {max($h, $by1 - $by0)}]
    }
    return $h
}

proc cap_row {row x0 y0 units} {
    global cap_pitch
    set h [cap_height $units]
    set x [expr {$x0 + 12.1}]
    foreach u $units {
        lassign $u size top bottom
        if {$size ne "-"} {
            lassign [mim $size] cell cx ctop sx my0 by0 by1
            set yc [expr {$y0 + $h / 2.0}]
            place $cell $x $yc
            terminal $row $top [expr {$x + $cx}] 0.6 [expr {$yc + $ctop - 0.6}] [expr {$yc + $ctop - 0.6}] {u} m4
            terminal $row $bottom [expr {$x + $sx}] 0.48 [expr {$yc + $my0 + 0.6}] [expr {$yc + $my0 + 0.6}] {d} m4
        }
        set x [expr {$x + $cap_pitch}]
    }
    return [expr {$x - $cap_pitch + 12.1}]
}

proc row_height {type content} {
    switch $type {
        fet   {return [fet_height [lindex $content 1]]}
        tgate {return [tgate_height $content]}
        cap   {return [cap_height $content]}
    }
}

# devices

proc pattern {letters A B} {
    set result {}
    foreach letter [split $letters ""] {lappend result [set $letter]}
    return $result
}

set inp_a {n 10 2 foldn sump tail}
set inp_b {n 10 2 foldp sumn tail}
set tail {n 4 2 tail vbn vss}
set sink_a {nl 10.5 8.5 sinkp cmc vss}
set sink_b {nl 10.5 8.5 sinkn cmc vss}
set ncas_a {n 2 0.5 outp vbnc sinkp uud}
set ncas_b {n 2 0.5 outn vbnc sinkn uud}
set pcas_a {pl 12 1.5 outp vbpc foldp ddu}
set pcas_b {pl 12 1.5 outn vbpc foldn ddu}
set src_a {p 12 6 foldp vbp vdd}
set src_b {p 12 6 foldn vbp vdd}
set srcb_a {p 12 6 foldp vbp vdd duu}
set srcb_b {p 12 6 foldn vbp vdd duu}

# decision logic of the dac; each nfet sits under the pfet that shares its gate
set dac_n {
    {n 0.5 0.15 dhb dh vss uud}
    {n 0.5 0.15 dlb dl vss uud}
    {n 1.5 0.15 upb p2 upnandm1 uud}
    {n 1.5 0.15 upnandm1 dh upnandm2 dud}
    {n 1.5 0.15 upnandm2 dlb vss dud}
    {n 1.5 0.15 downb p2 downnandm1 uud}
    {n 1.5 0.15 downnandm1 dl downnandm2 dud}
    {n 1.5 0.15 downnandm2 dhb vss dud}
    {n 1.5 0.15 zerob p2 zeronandm1 uud}
    {n 1.5 0.15 zeronandm1 dhb zeronandm2 dud}
    {n 1.5 0.15 zeronandm2 dlb vss dud}
    {n 2 0.15 up upb vss uud}
    {n 2 0.15 down downb vss uud}
    {n 2 0.15 zero zerob vss uud}
    {n 1 0.15 eq p1b vss uud}
    {n 1 0.15 eq p1s2 vss uud}
    {n 1 0.15 eqb eq vss uud}
}
set dac_p {
    {p 1 0.15 dhb dh vdd ddu}
    {p 1 0.15 dlb dl vdd ddu}
    {p 1 0.15 upb p2 vdd ddu}
    {p 1 0.15 upb dh vdd ddu}
    {p 1 0.15 upb dlb vdd ddu}
    {p 1 0.15 downb p2 vdd ddu}
    {p 1 0.15 downb dl vdd ddu}
    {p 1 0.15 downb dhb vdd ddu}
    {p 1 0.15 zerob p2 vdd ddu}
    {p 1 0.15 zerob dhb vdd ddu}
    {p 1 0.15 zerob dlb vdd ddu}
    {p 4 0.15 up upb vdd ddu}
    {p 4 0.15 down downb vdd ddu}
    {p 4 0.15 zero zerob vdd ddu}
    {p 2 0.15 eqm p1b vdd udu}
    {p 2 0.15 eq p1s2 eqm ddu}
    {p 2 0.15 eqb eq vdd ddu}
}

set tgates_4 {
    {tg4 topp vcmi p1a p1ab}
    {tg4 topn vcmi p1a p1ab}
    {tg4 topp sumn p2a p2ab}
    {tg4 topn sump p2a p2ab}
    {tg4 bp bn eq eqb}
}
set tgates_2 {
    {tg2 inp botp p1s1 p1s1b}
    {tg2 inn botn p1s1 p1s1b}
    {tg2 w2p botp p1s2 p1s2b}
    {tg2 w2n botn p1s2 p1s2b}
    {tg2 botp botn p2 p2b}
    {tg2 bp refp up upb}
    {tg2 bp refn down downb}
    {tg2 bp vcm zero zerob}
    {tg2 bp vcm p1s1 p1s1b}
    {tg2 bp w2p p1s2 p1s2b}
    {tg2 bn refn up upb}
    {tg2 bn refp down downb}
    {tg2 bn vcm zero zerob}
    {tg2 bn vcm p1s1 p1s1b}
    {tg2 bn w2n p1s2 p1s2b}
    {tg2 dummya refp zero zerob}
    {tg2 dummya vcm zerob zero}
    {tg2 dummyb refn zero zerob}
    {tg2 dummyb vcm zerob zero}
}
set tgates_1 {
    {tg sump w1n rst1 rst1b}
    {tg sumn w1p rst1 rst1b}
    {tg sump vcmi pre preb}
    {tg sumn vcmi pre preb}
    {tg ctopp vcm p1 p1b}
    {tg ctopn vcm p1 p1b}
    {tg cbotp vcmref p1 p1b}
    {tg cbotn vcmref p1 p1b}
    {tg ctopp w1p p2 p2b}
    {tg ctopn w1n p2 p2b}
    {tg cbotp cmc p2 p2b}
    {tg cbotn cmc p2 p2b}
    {tg w1p vcm pre preb}
    {tg w1n vcm pre preb}
    {tg cmc vcmref pre preb}
    {tg ctopp vcm pre preb}
    {tg ctopn vcm pre preb}
    {tg cbotp vcmref pre preb}
    {tg cbotn vcmref pre preb}
    {tg dummytop vcm p1 p1b}
}

# capacitor array: 6 x 6 common-centroid core in a ring of dummies tied to vss
#   A ci1p  B ci1n  s cs1p  t cs1n  P dac p side  N dac n side  a, b dac dummy pair
set core {
    {A B A B A B}
    {P A s t B N}
    {a P b N a b}
    {b a N b P a}
    {N B t s A P}
    {B A B A B A}
}
array set unit {
    A {22.21 sump w1n}
    B {22.21 sumn w1p}
    s {22.21 topp botp}
    t {22.21 topn botn}
    P {22.2 topp bp}
    N {22.2 topn bn}
    a {22.2 dummytop dummya}
    b {22.2 dummytop dummyb}
    D {22.21 vss vss}
}
proc ring_row {} {
    set row {}
    for {set i 0} {$i < 8} {incr i} {lappend row {22.21 vss vss}}
    return $row
}
proc core_row {letters} {
    global unit
    set row [list $unit(D)]
    foreach letter $letters {lappend row $unit($letter)}
    lappend row $unit(D)
    return $row
}

# transistors on the left, capacitors on the right, each a stack of rows with channels of tracks
# between them, bottom to top; the offsets keep the stubs of facing rows apart
set transistors [list \
    {chan k0 {vss p1a p2a eq vcmi topp topn}} \
    [list tgate t4 $tgates_4] \
    {chan k1 {p1ab p2ab sump vdd sumn eqb bp bn p1s1 p1s2 p2 up down zero zerob botp botn vss}} \
    [list tgate t2 $tgates_2] \
    {chan k2 {vdd p1s1b p1s2b p2b upb downb zerob zero inp inn w2p w2n refp refn vcm dummya dummyb
        rst1 pre p1 p2 vss}} \
    [list tgate t1 $tgates_1] \
    {chan k3 {rst1b preb p1b p2b w1n sump vdd sumn w1p vcmi ctopp ctopn cbotp cbotn vcmref cmc
        dummytop vss upnandm1 upnandm2 downnandm1 downnandm2 zeronandm1 zeronandm2}} \
    [list fet dacn [list n $dac_n] {prefer d}] \
    {chan k4 {dhb dh dlb dl upb p2 downb zerob up down zero p1b p1s2 eq eqb}} \
    [list fet dacp [list p $dac_p] {prefer u}] \
    {chan k5 {vdd eqm vss vbn}} \
    [list fet inb [list n [concat [pattern BAABBAABBAAB $inp_a $inp_b] [lrepeat 13 $tail]]]] \
    {chan k6 {foldn sump tail sumn foldp}} \
    [list fet ina [list n [concat [pattern BAABBAABBAAB $inp_a $inp_b] [pattern ABBA $sink_a $sink_b]]] {prefer {d u}}] \
    {chan k7 {vss cmc sinkp sinkn}} \
    [list fet ncas [list n [pattern ABBAABBAABBA $ncas_a $ncas_b]] {prefer {d u}}] \
    {chan k8 {vbnc outp outn vbpc}} \
    [list fet pcas [list p [pattern ABBAABBAABBA $pcas_a $pcas_b]] {offset 2.85}] \
    {chan k9 {foldp foldn vdd}} \
    [list fet srcb [list p [pattern BAABBAABBAAB $srcb_a $srcb_b]] {offset 2.3}] \
    {chan k10 {vdd vbp foldp foldn}} \
    [list fet srca [list p [pattern ABBAABBAABBA $src_a $src_b]] {prefer d}] \
]
# The dummy pair's plates swing 0.45 V on every clock with D = 0. In channels c4 and c5 they run beside
# each other behind vss, away from the sampling top plates: next to topn they put 3.5 fC a clock into
# the integrator and bent the transfer by 30 codes near 0 V.
set capacitors [list \
    {chan c10 {cmc cbotp cbotn}} \
    {cap cmfb {- - {15.66 w1p cmc} {15.66 w1n cmc} {15.66 ctopp cbotp} {15.66 ctopn cbotn}}} \
    {chan c9 {vss w1p w1n ctopp ctopn}} \
    [list cap r7 [ring_row]] \
    {chan c7 {vss w1p w1n}} \
    [list cap r6 [core_row [lindex $core 5]]] \
    {chan c6 {w1n sump vss sumn w1p bn botn botp bp}} \
    [list cap r5 [core_row [lindex $core 4]]] \
    {chan c5 {dummyb dummya vss bn bp vss sump topp vss topn sumn}} \
    [list cap r4 [core_row [lindex $core 3]]] \
    {chan c4 {dummya dummyb vss bp bn vss topp dummytop topn}} \
    [list cap r3 [core_row [lindex $core 2]]] \
    {chan c3 {vss dummytop topp topn bp w1n botp botn w1p bn}} \
    [list cap r2 [core_row [lindex $core 1]]] \
    {chan c2 {w1n sump topp vss topn sumn w1p}} \
    [list cap r1 [core_row [lindex $core 0]]] \
    {chan c1 {sump vss sumn}} \
    [list cap r0 [ring_row]] \
    {chan c0 {vss}} \
]

# vertical trunks join a net's tracks: over the transistor rows in this order from the left, and
# in a column between the two stacks for the capacitor array
set trunks_t {
    vss vdd vcm vcmi vcmref refp refn inp inn w2p w2n dh dl
    p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b rst1 rst1b pre preb
    zero zerob up upb down downb eq eqb outp outn
    cmc ctopp ctopn cbotp cbotn topp topn botp botn bp bn dummytop dummya dummyb
    w1n sump vbn vbnc vbp vbpc sumn w1p foldp foldn tail
}
set trunks_c {w1n sump vss sumn w1p topp topn botp botn bp bn dummytop dummya dummyb cmc ctopp ctopn cbotp cbotn}

# tracks along the bottom that join the two sets of trunks
set bus $trunks_c

set ports {
    vdd vss inp inn w2p w2n refp refn vcm vcmi vcmref dh dl vbn vbnc vbp vbpc
    p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b rst1 rst1b pre preb outp outn w1p w1n
}

set track_pitch 0.8
set channel_margin 1.2

# tracks keep 1.34 um from a mim plate of another net, as capm.11 asks
proc margin {item} {
    global channel_margin
    if {[lindex $item 0] eq "cap"} {return 1.8}
    return $channel_margin
}

proc build {side stack x0 y} {
    global tracks track_y track_pitch above below channel_side
    set xmax $x0
    set previous ""
    set position 0
    foreach item $stack {
        lassign $item type name content
        incr position
        if {$type eq "chan"} {
            set tracks($name) $content
            set channel_side($name) $side
            set y [expr {$y + [margin [lindex $stack [expr {$position - 2}]]]}]
            set i 0
            foreach net $content {
                set track_y($name,$net) [expr {$y + $i * $track_pitch}]
                incr i
            }
            set y [expr {$y + ($i - 1) * $track_pitch + [margin [lindex $stack $position]]}]
            if {$previous ne ""} {set above($previous) $name}
            set previous $name
            continue
        }
        set below($name) $previous
        set previous $name
        set options [dict merge {offset 0 prefer {u d}} [lindex $item 3]]
        set xr [expr {$x0 + [dict get $options offset]}]
        set prefer [dict get $options prefer]
        switch $type {
            fet   {set x1 [fet_row $name [lindex $content 0] $xr $y [lindex $content 1] $prefer]}
            tgate {set x1 [tgate_row $name $xr $y $content $prefer]}
            cap   {set x1 [cap_row $name $xr $y $content]}
        }
        set xmax [expr {max($xmax, $x1)}]
        set y [expr {$y + [row_height $type $content]}]
    }
    return [list $xmax $y]
}

set ybus [expr {$channel_margin + ([llength $bus] - 1) * $track_pitch + $channel_margin}]
set right_t [lindex [build t $transistors 0 $ybus] 0]
set i 0
foreach net $trunks_t {
    set trunk_x(t,$net) [expr {1.0 + $i * 1.0}]
    incr i
}
set i 0
foreach net $trunks_c {
    set trunk_x(c,$net) [expr {$right_t + 2.0 + $i * 1.0}]
    incr i
}
build c $capacitors [expr {$right_t + 3.0 + $i * 1.0}] $ybus

# stubs from the rows to their tracks
set problems 0
proc complain {text} {
    global problems
    puts stderr "layout: $text"
    incr problems
}

foreach t $terminals {
    lassign $t row net x width ylo yhi dirs layer
    set chosen ""
    foreach dir $dirs {
        if {$dir eq "u" && [info exists above($row)] && [info exists track_y($above($row),$net)]} {
            set chosen [list $above($row) $yhi]
            break
        }
        if {$dir eq "d" && $below($row) ne "" && [info exists track_y($below($row),$net)]} {
            set chosen [list $below($row) $ylo]
            break
        }
    }
    if {$chosen eq ""} {
        complain "$net of row $row has no track next to it"
        continue
    }
    lassign $chosen channel ybase
    set yt $track_y($channel,$net)
    lappend stubs($channel) [list $net $x $width [expr {min($ybase, $yt)}] [expr {max($ybase, $yt)}] $layer]
    lappend reach($channel,$net) $x
}

foreach channel [array names tracks] {
    if {![info exists stubs($channel)]} {continue}
    set list $stubs($channel)
    set n [llength $list]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $list $i] net x width y0 y1 layer
        set yt $track_y($channel,$net)
        set hw [expr {$width / 2.0}]
        rect $layer [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1

        # a stub next to another of its net shares that one's via
        set lone 1
        foreach xv [expr {[info exists vias($channel,$net)] ? $vias($channel,$net) : {}}] {
            if {abs($xv - $x) < 0.6} {
                set lone 0
                rect $layer $xv [expr {$yt - 0.2}] $x [expr {$yt + 0.2}]
            }
        }
        if {$lone} {
            if {$layer eq "m2"} {via2 $x $yt} else {via3 $x $yt}
            lappend vias($channel,$net) $x
        }

        set space [expr {$layer eq "m2" ? 0.139 : 0.299}]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $list $j] net2 x2 width2 y02 y12 layer2
            if {$layer2 ne $layer} {continue}
            set near [expr {abs($x2 - $x) < ($width + $width2) / 2.0 + $space}]
            if {$net2 eq $net} {
                if {$near && $y02 < $y1 && $y0 < $y12} {
                    rect $layer $x [expr {max($y0, $y02)}] $x2 [expr {min($y1, $y12)}]
                }
                continue
            }
            if {$near && $y02 < $y1 + 0.3 && $y0 < $y12 + 0.3} {
                complain "$channel: stubs of $net and $net2 cross near x = [format %.3f $x]"
            }
        }
    }
}

# tracks; a net in more than one channel, or a port, gets a trunk on each side it is used
foreach key [array names reach] {
    lassign [split $key ,] channel net
    lappend channels_of($net) $channel
}
foreach channel [array names tracks] {
    foreach net $tracks($channel) {
        if {![info exists reach($channel,$net)]} {complain "$channel: track $net is unused"}
    }
}
foreach net [array names channels_of] {
    set joined [expr {[llength $channels_of($net)] > 1 || [lsearch $ports $net] >= 0}]
    set sides {}
    foreach channel $channels_of($net) {
        set side $channel_side($channel)
        set xs $reach($channel,$net)
        set yt $track_y($channel,$net)
        if {$joined} {
            if {![info exists trunk_x($side,$net)]} {
                complain "$net has no trunk on side $side"
                continue
            }
            lappend xs $trunk_x($side,$net)
            via3 $trunk_x($side,$net) $yt
            lappend ys($side,$net) $yt
            if {[lsearch $sides $side] < 0} {lappend sides $side}
        }
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yt - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yt + 0.2}]
    }
    if {[llength $sides] == 2} {
        set i [lsearch $bus $net]
        if {$i < 0} {
            complain "$net needs a track in the bus"
            continue
        }
        set yb [expr {$channel_margin + $i * $track_pitch}]
        rect m3 [expr {$trunk_x(t,$net) - 0.3}] [expr {$yb - 0.2}] [expr {$trunk_x(c,$net) + 0.3}] [expr {$yb + 0.2}]
        foreach side $sides {
            via3 $trunk_x($side,$net) $yb
            lappend ys($side,$net) $yb
        }
    }
    foreach side $sides {
        set x $trunk_x($side,$net)
        set top [expr {[tcl::mathfunc::max {*}$ys($side,$net)] + 0.3}]
        rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys($side,$net)] - 0.3}] [expr {$x + 0.2}] $top
        if {![info exists label_at($net)]} {set label_at($net) [list $x $top]}
    }
}

# ports, in the order of the schematic
set index 1
foreach net $ports {
    if {![info exists label_at($net)]} {
        complain "port $net has no trunk"
        continue
    }
    lassign $label_at($net) x y
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.4}]] [um [expr {$x + 0.2}]] [um $y]
    label $net c m4
    port make $index
    incr index
}

if {$problems > 0} {
    puts stderr "layout: $problems problems"
    exit 1
}

select top cell
lassign [box values] x0 y0 x1 y1
puts "integ1: [format %.2f [expr {($x1 - $x0) / 200.0}]] x [format %.2f [expr {($y1 - $y0) / 200.0}]] um"
file mkdir build/gds
gds write build/gds/integ1.gds
quit -noprompt

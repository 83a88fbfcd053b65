set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout geometry.tcl]

# exponential unit shared by every source-node group
set unit {w 5 l 0.5 nf 2}
set dummies 1

# devices: block name kind w l nf units gate drain source
# Units of one source net form one row, placed in common centroid from their counts.
# For the other devices w is one finger, so a device of total width w nf is drawn folded.
set devices {
    compressor xbias   pfet  2    4    1  1   vbp              v0                  vdd
    compressor xinvp   pfet  1    0.15 1  1   input_off        compressor_enb      vdd
    compressor xinvn   nfet  0.5  0.15 1  1   input_off        compressor_enb      vss
    compressor xpassn  nfet  2    0.15 1  1   compressor_enb   iin                 v0
    compressor xpassp  pfet  4    0.15 1  1   input_off        iin                 v0
    compressor xin     unit  -    -    -  10  v0               v0                  compressor_src
    compressor xref    unit  -    -    -  10  vref             compressor_refd     compressor_src
    compressor xcasc   nfet  2    0.5  1  1   vcasc            compressor_drn      compressor_refd
    compressor xload   pfet  2    4    1  1   vbp              compressor_drn      vdd
    compressor xsink   nfet  5    0.5  4  1   compressor_drn   compressor_src      vss
    compressor xnull   nfet  0.42 2    1  1   vdd              compressor_drn      compressor_comp

    lossy      xload   pfet  2    4    1  1   vbp              lossy_drn           vdd
    lossy      xref    unit  -    -    -  20  v1               lossy_drn           lossy_src
    lossy      xsink   nfet  5    0.5  12 1   lossy_drn        lossy_src           lossy_lim
    lossy      xlim    nfet  5    1    12 1   vbn              lossy_lim           vss
    lossy      xin     unit  -    -    -  22  v0               lossy_posc          lossy_src
    lossy      xbal    unit  -    -    -  42  vref             lossy_posc          lossy_src
    lossy      xstate  unit  -    -    -  40  v2               lossy_statec        lossy_src
    lossy      xposc   nfet  5    0.5  6  1   vcasc            lossy_pos           lossy_posc
    lossy      xstatec nfet  5    0.5  4  1   vcasc            v1                  lossy_statec
    lossy      xloss   nfet  4.7  8    1  1   vbn              v1                  vss
    lossy      xpdiode pfet  8    0.5  12 1   lossy_pos        lossy_pd            vdd
    lossy      xpcd    pfet  4    0.5  3  1   vbp              lossy_pos           lossy_pd
    lossy      xpout   pfet  8    0.5  12 1   lossy_pos        lossy_po            vdd
    lossy      xpco    pfet  4    0.5  3  1   vbp              v1                  lossy_po

    lossless   xload   pfet  2    4    1  1   vbp              lossless_drn        vdd
    lossless   xref    unit  -    -    -  10  v2               lossless_drn        lossless_src
    lossless   xsink   nfet  5    0.5  6  1   lossless_drn     lossless_src        lossless_lim
    lossless   xlim    nfet  4    1    6  1   vbn              lossless_lim        vss
    lossless   xrelease nfet  0.42 4    1  1   lossless_src     v2                  vss
    lossless   xin     unit  -    -    -  10  v1               lossless_inc        lossless_src
    lossless   xinc    nfet  5    0.5  2  1   vcasc            lossless_pos        lossless_inc
    lossless   xbal    unit  -    -    -  10  vref             lossless_bald       lossless_src
    lossless   xcasc   nfet  5    0.5  2  1   vcasc            v2                  lossless_bald
    lossless   xpdiode pfet  8    0.5  8  1   lossless_pos     lossless_pd         vdd
    lossless   xpcd    pfet  4    0.5  1  1   vbp              lossless_pos        lossless_pd
    lossless   xpout   pfet  8    0.5  8  1   lossless_pos     lossless_po         vdd
    lossless   xpco    pfet  4    0.5  1  1   vbp              v2                  lossless_po

    expander   xload   pfet  2    4    1  1   vbp              expander_drn        vdd
    expander   xref    unit  -    -    -  10  vref             expander_drn        expander_src
    expander   xsink   nfet  5    0.5  6  1   expander_drn     expander_src        vss
    expander   xout    unit  -    -    -  11  v1               expander_outd       expander_src
    expander   xoutc   nfet  5    0.5  2  1   expander_ocas    iout                expander_outd
    expander   xocp    pfet  0.5  8    1  1   vbp              expander_ocas       vdd
    expander   xocr    nfet  1    0.5  1  1   expander_ocas    expander_ocas       expander_omid
    expander   xobot   nfet  0.42 16   1  1   expander_ocas    expander_omid       expander_src
    expander   xcopy   unit  -    -    -  40  v1               expander_cmid       expander_src
    expander   xcopyc  nfet  5    0.5  4  1   expander_cgate   icopy               expander_cmid
    expander   xinvp   pfet  1    0.15 1  1   copy_on          expander_enb        vdd
    expander   xinvn   nfet  0.5  0.15 1  1   copy_on          expander_enb        vss
    expander   xpassn  nfet  1    0.15 1  1   copy_on          expander_cgate      vcasc
    expander   xpassp  pfet  1    0.15 1  1   expander_enb     expander_cgate      vcasc
    expander   xoff    nfet  1    0.15 1  1   expander_enb     expander_cgate      vss
    expander   xswitch nfet  0.42 2    1  1   expander_enb     expander_drn        expander_extra
}

# capacitors: block name w l units top, with every bottom plate on vss
# C1 and C2 share two rows, C1 split to both ends and C2 in the middle.
set capacitors {
    lossy      xc1   26.55 26.55 8 v1
    lossless   xc2   26.55 26.55 4 v2
    compressor xcomp 12   12   1 compressor_comp
    lossy      xcomp 3    3    1 lossy_drn
    lossless   xcomp 8    8    1 lossless_drn
    expander   xcomp 6    6    1 expander_drn
    expander   xocbyp 16  16   1 expander_ocas
    expander   xextra 27  27   1 expander_extra
}
set outer_capacitor lossy.xc1
set inner_capacitor lossless.xc2

set ports {vdd vss iin v0 iout icopy vref vbp vbn vcasc input_off copy_on}
set core::states {v1 v2}

# row order, bottom to top, after the capacitor rows; the lossy group, whose units are twice as
# wide as the others', is drawn as two equal rows so that the core keeps its width
set rows {compressor_src lossy_src:1 lossy_src:2 lossless_src expander_src nfet pfet}

# a stale core.mag would be loaded and drawn over
cd [file join $root build layout]
file delete -force core.mag core.gds
drc off
snap internal
load core
core::draw $devices $unit $dummies $capacitors $outer_capacitor $inner_capacitor $rows $ports
select top cell
puts "core size [core::size]"
writeall force
gds write core.gds
quit -noprompt

# Patch of the kit's Magic tech (IHP SG13G2) that makes a Magic-drawn npn13G2 trustworthy.
# Sourced by flow/magic_tech.tcl. Each edit is {name file find replace}: `find` must occur
# exactly once in `file` (a copy of the kit file) or the build fails naming the edit.
# Why each edit exists: ../shared/notes/toolchain.md, "What it takes to get a trustworthy npn13G2".
set ::matchgrid_tech_edits {}
proc edit {name file find replace} {
    lappend ::matchgrid_tech_edits [list $name $file $find $replace]
}

# 1. A residue type for the npn13G2 emitter window, so that gec can be a contact of its own
#    (declaring gec on the nemitter residue makes Magic merge it into nec -> npn13g2l).
edit new-emitter-residue ihp-sg13g2.tech \
    "  active gemitterc,gemitc,gecontact,gec\n" \
    "  active gemitter,gemit\n  active gemitterc,gemitc,gecontact,gec\n"
edit gec-contact ihp-sg13g2.tech \
    "  nec\t   nemitter   metal1\n" \
    "  nec\t   nemitter   metal1\n  gec\t   gemitter   metal1\n"
edit gemitter-style ihp-sg13g2.tech \
    "  nemitter  emitter\n" \
    "  nemitter  emitter\n  gemitter  emitter\n"

# 2. GDS output: no nBuLay (32/0) from the npn (it hides the device from the KLayout LVS deck).
edit no-nbulay-from-npn ihp-sg13g2-cifout.tech \
    "\tshrink 260\n\tor dnwell,npn\n" \
    "\tshrink 260\n\tor dnwell\n"

# 3. TRANS (26/0) must also cover the base contact bar (otherwise TRANS has a hole there).
edit trans-gdsii ihp-sg13g2-cifout.tech \
    " templayer trans\n\tbloat-all (gec,nec,hvnec)/a (nemitter,hvnemitter,*ndiff,space)/a 3430\n\tshrink 200\n\n # Define the guard ring" \
    " templayer trans\n\tbloat-all (gec,nec,hvnec)/a (nemitter,hvnemitter,*ndiff,pbc,space)/a 3430\n\tshrink 200\n\n # Define the guard ring"
edit trans-drcstyle ihp-sg13g2-cifout.tech \
    " # Identify bipolar areas (same as BIPOLARID)\n\n templayer trans\n\tbloat-all (gec,nec,hvnec)/a (nemitter,hvnemitter,*ndiff,space)/a 3430\n" \
    " # Identify bipolar areas (same as BIPOLARID)\n\n templayer trans\n\tbloat-all (gec,nec,hvnec)/a (nemitter,hvnemitter,*ndiff,pbc,space)/a 3430\n"

# 4. HeatTrans (51/0) over the npn13G2 emitter window, as in the kit's reference PCell.
edit heattrans-gec ihp-sg13g2-cifout.tech \
    " layer HEATTRANS nec,hvnec\n" \
    " layer HEATTRANS nec,gec,hvnec\n"

# 5. Labels on the comment layer go to TEXT 63/0 (the DRC deck recognises the npn by a
#    TEXT "npn13G2" inside TRANS).
edit comment-text ihp-sg13g2-cifout.tech \
    " layer HVEMITTER hvnec\n\tcalma 156 0\n" \
    " layer HVEMITTER hvnec\n\tcalma 156 0\n\n layer TEXT\n\tlabels comment\n\tcalma 63 0\n"

# 6. Extraction: we/le were swapped. (Magic 8.3.629 mis-scales l1 when it is listed before w1:
#    keep the order w1=le l1=we.)
#    The emitter terminal is "gec,gemitter", not "gec": extresist dissolves every contact into
#    its residues before it walks a net, so the emitter net reaches the npn (well plane) through
#    a gemitter tile, and extresist matches a terminal on another plane only by the terminal's
#    own type list (Magic resis/: ResAddPlumbing, ResEachTile). With "gec"
#    alone every npn13G2 emitter stayed on the net's main node in `extresist` output ("Missing
#    terminal connection"). gemitter exists only under gec, so `extract` writes the same .ext.
#    The device is written as npn13G2, the kit's own spelling (models, symbol, netgen setup): the
#    kit's netgen rules for npn13G2 (le compared within 1 %, we summed over parallel units, Nx not
#    compared) are keyed by that exact name and do not apply to the kit tech's "npn13g2".
edit extract-npn13g2-msub ihp-sg13g2-extract.tech \
    " device msubcircuit npn13g2 npn gec *ndiff space/w error w1=we l1=le\n" \
    " device msubcircuit npn13G2 npn gec,gemitter *ndiff space/w error w1=le l1=we\n"
edit extract-npn13g2-bjt ihp-sg13g2-extract.tech \
    " device bjt npn13g2 npn gec *ndiff space/w error w1=we l1=le\n" \
    " device bjt npn13G2 npn gec,gemitter *ndiff space/w error w1=le l1=we\n"

# 7. EXTBlock (111/0) over rppd/rhigh/rsil bodies (the KLayout LVS deck needs it to see rppd).
edit extblock-res ihp-sg13g2-cifout.tech \
    " layer EXTBLOCK\n\tbloat-all pres,xres,nres (*poly)/a\n" \
    " layer EXTBLOCK pres,xres,nres\n\tbloat-all pres,xres,nres (*poly)/a\n"

rename edit {}

# Cell plan of the adaptive photoreceptor with its photodiode. The
# cascoded amplifier on PD drives VPROUT, the feedback device closes the
# loop from VFB, and the MiM divider sets the transient gain. The element
# between VPROUT and VFB takes its gate from four replica units with their
# source on VPROUT, so its conductance follows IBADAPT. The expansive
# device, gated from a follower of VFB, carries the large steps. The
# element and the expansive device share their diffusion on VFB, in the
# well on VPROUT.
# Sizes marked @ come from the database's photoreceptor section.

cell photoreceptor
kit sky130A
sizing photoreceptor
# the masters, the copies and the replica are drawn unit by unit
expect {@adapt_master.count 4 @follower_sink.count 8 @replica.count 4 @element.count 1 @couple_units 1}
ports {VDD VSS PD IBPR IBADAPT VPROUT VFB}
nets {X VCAS CB VA PF}

devices {
    DPD  {leaf photodiode role photodiode model @photodiode.model w @photodiode.side l @photodiode.side a VSS c PD}

    MBM  {leaf core role bias_master model @bias.model w @bias.w l @bias.l nf 1 d IBPR   g IBPR s VDD b VDD}
    ML   {leaf core role load        model @bias.model w @bias.w l @bias.l nf 1 d VPROUT g IBPR s VDD b VDD}
    MLC  {leaf core role bias_copy   model @bias.model w @bias.w l @bias.l nf 1 d VCAS   g IBPR s VDD b VDD}
    MCU  {leaf core role cascode_upper model @cascode_upper.model w @cascode_upper.w l @cascode_upper.l nf 1 d VCAS g VCAS s CB  b VSS}
    MCL  {leaf core role cascode_lower model @cascode_lower.model w @cascode_lower.w l @cascode_lower.l nf 1 d CB   g CB   s VSS b VSS}
    MA   {leaf core role amplifier   model @amplifier.model w @amplifier.w l @amplifier.l nf 1 d X      g PD   s VSS b VSS}
    MC   {leaf core role cascode     model @cascode.model   w @cascode.w   l @cascode.l   nf 1 d VPROUT g VCAS s X   b VSS}
    MF   {leaf core role feedback    model @feedback.model  w @feedback.w  l @feedback.l  nf 1 d VDD    g VFB  s PD  b VSS}

    MAM1 {leaf core role adapt_master model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d IBADAPT g IBADAPT s VSS b VSS}
    MAM2 {leaf core role adapt_master model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d IBADAPT g IBADAPT s VSS b VSS}
    MAM3 {leaf core role adapt_master model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d IBADAPT g IBADAPT s VSS b VSS}
    MAM4 {leaf core role adapt_master model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d IBADAPT g IBADAPT s VSS b VSS}
    MAC  {leaf core role adapt_copy model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d VA g IBADAPT s VSS b VSS}
    MSC1  {leaf core role follower_sink model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d PF g IBADAPT s VSS b VSS}
    MSC2  {leaf core role follower_sink model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d PF g IBADAPT s VSS b VSS}
    MSC3  {leaf core role follower_sink model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d PF g IBADAPT s VSS b VSS}
    MSC4  {leaf core role follower_sink model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d PF g IBADAPT s VSS b VSS}
    MSC5  {leaf core role follower_sink model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d PF g IBADAPT s VSS b VSS}
    MSC6  {leaf core role follower_sink model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d PF g IBADAPT s VSS b VSS}
    MSC7  {leaf core role follower_sink model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d PF g IBADAPT s VSS b VSS}
    MSC8  {leaf core role follower_sink model @adapt_master.model w @adapt_master.w l @adapt_master.l nf 1 d PF g IBADAPT s VSS b VSS}

    MR1  {leaf core role replica model @replica.model w @replica.w l @replica.l nf 1 d VA g VA s VPROUT b VPROUT}
    MR2  {leaf core role replica model @replica.model w @replica.w l @replica.l nf 1 d VA g VA s VPROUT b VPROUT}
    MR3  {leaf core role replica model @replica.model w @replica.w l @replica.l nf 1 d VA g VA s VPROUT b VPROUT}
    MR4  {leaf core role replica model @replica.model w @replica.w l @replica.l nf 1 d VA g VA s VPROUT b VPROUT}
    ME   {leaf core role element model @element.model w @element.w l @element.l nf 1 d VFB g VA s VPROUT b VPROUT}

    MS   {leaf core role follower  model @follower.model  w @follower.w  l @follower.l  nf 1 d VDD g VFB s PF     b VSS}
    MX   {leaf core role expansive model @expansive.model w @expansive.w l @expansive.l nf 1 d VFB g PF  s VPROUT b VPROUT}

    CC   {leaf couple role couple model sky130_fd_pr__cap_mim_m3_1 w @unit_side l @unit_side count @couple_units top VFB bottom VPROUT}
    CG   {leaf mim role ground model sky130_fd_pr__cap_mim_m3_1 w @unit_side l @unit_side count @ground_units top VFB bottom VSS}
}

# photodiode beside the core, the ground array over both and the coupling
# unit on its own plate over the core; areas in um2. The photodiode is left
# out of the pixel's area row.
tiles {{photodiode core} {mim couple}}
budget {photoreceptor 1000 photodiode 150 core 200 mim 560 couple 90}

* model_tia: the preamplifier's transimpedance with the SiPM (45.9 pF), its bond wire and the pad at the
* input, and its output clip. Run by benches/model.tcl with the corner's header and cells in front.
* AC: v(pout)/i(SiPM), 100 kHz to 2 GHz (model_tia_ac.txt). DC: pout against a steady current into the
* SiPM's node, 0 to 150 uA (model_tia_dc.txt): the drop's compression is the output clip.
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
isipm 0 a dc 0 ac 1
.control
set num_threads=1
op
let pout_rest = v(xdut.xch.pout)
let cin_rest = v(xdut.xch.cin)
print pout_rest cin_rest
set wr_singlescale
set wr_vecnames
ac dec 20 100k 2g
wrdata model_tia_ac.txt v(xdut.xch.pout)
dc isipm 0 150u 1u
wrdata model_tia_dc.txt v(xdut.xch.pout)
.endc
.end

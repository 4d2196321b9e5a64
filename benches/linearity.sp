multiplier dc grid
.include ../spice/lowpass.spice
.include sources.sp

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ibias ibpre ibmul iblpf ibref ibmulq iblpfq vcmi vda refcm vmid en enq off offq onq bias
xbuf vdd 0 vmid vrefo vrefo ibref off follower
rpre vdd ibpre 100k
rmulq vdd ibmulq 100k
rlpfq vdd iblpfq 100k

* ports about VCMI and REFCM, 100 Ohm sources
vx sx 0 dc 0
vy sy 0 dc 0
exp xps vcmi sx 0 0.5
exn xns vcmi sx 0 -0.5
eyp yps refcm sy 0 0.5
eyn yns refcm sy 0 -0.5
rxp xps xp 100
rxn xns xn 100
ryp yps yp 100
ryn yns yn 100

* multiplier loaded by the lowpass
xdut vdd 0 xp xn yp yn op on vda ibmul multiplier
xlpf vdd 0 op on out vrefo iblpf off lowpass
cload out 0 {cload}

* Copies of the core and bias devices on their nodes' voltages give vth and
* vdss from node voltages alone, since an extracted cell renumbers its
* devices. Their sizes must equal the cells'.
.subckt copy_n d g s b w=1u l=1u ng=1
ed rd 0 d 0 1
eg rg 0 g 0 1
es rs 0 s 0 1
eb rb 0 b 0 1
xm rd rg rs rb sg13_hv_nmos w={w} l={l} ng={ng}
.ends
.subckt copy_p d g s b w=1u l=1u ng=1
ed rd 0 d 0 1
eg rg 0 g 0 1
es rs 0 s 0 1
eb rb 0 b 0 1
xm rd rg rs rb sg13_hv_pmos w={w} l={l} ng={ng}
.ends
.param input_w=5.25u input_l=6u input_ng=2 cell_w=9.3u cell_l=5.4u cell_ng=2 tail_w=100u tail_l=0.5u tail_ng=20

* input devices
xc1 xdut.da xp 0 0 copy_n w={input_w} l={input_l} ng={input_ng}
xc2 xdut.db xn 0 0 copy_n w={input_w} l={input_l} ng={input_ng}
xc11 xdut.dc xn 0 0 copy_n w={input_w} l={input_l} ng={input_ng}
xc12 xdut.dd xp 0 0 copy_n w={input_w} l={input_l} ng={input_ng}

* devices that carry the input currents
xc3 xdut.da yp xdut.sa xdut.sa copy_p w={cell_w} l={cell_l} ng={cell_ng}
xc6 xdut.db yp xdut.sb xdut.sb copy_p w={cell_w} l={cell_l} ng={cell_ng}
xc13 xdut.dc yn xdut.sc xdut.sc copy_p w={cell_w} l={cell_l} ng={cell_ng}
xc16 xdut.dd yn xdut.sd xdut.sd copy_p w={cell_w} l={cell_l} ng={cell_ng}

* output devices
xc4 op yn xdut.sa xdut.sa copy_p w={cell_w} l={cell_l} ng={cell_ng}
xc5 on yp xdut.sa xdut.sa copy_p w={cell_w} l={cell_l} ng={cell_ng}
xc7 on yn xdut.sb xdut.sb copy_p w={cell_w} l={cell_l} ng={cell_ng}
xc8 op yp xdut.sb xdut.sb copy_p w={cell_w} l={cell_l} ng={cell_ng}
xc14 op yp xdut.sc xdut.sc copy_p w={cell_w} l={cell_l} ng={cell_ng}
xc15 on yn xdut.sc xdut.sc copy_p w={cell_w} l={cell_l} ng={cell_ng}
xc17 on yp xdut.sd xdut.sd copy_p w={cell_w} l={cell_l} ng={cell_ng}
xc18 op yn xdut.sd xdut.sd copy_p w={cell_w} l={cell_l} ng={cell_ng}

* tails
xc9 xdut.sa xdut.ta vdd vdd copy_p w={tail_w} l={tail_l} ng={tail_ng}
xc10 xdut.sb xdut.tb vdd vdd copy_p w={tail_w} l={tail_l} ng={tail_ng}
xc19 xdut.sc xdut.tc vdd vdd copy_p w={tail_w} l={tail_l} ng={tail_ng}
xc20 xdut.sd xdut.td vdd vdd copy_p w={tail_w} l={tail_l} ng={tail_ng}

* copies of the bias mirrors and their cascodes, sized as in the bias cell
xbxmn1 xbias.ns1 xbias.nx 0 0 copy_n w=20u l=2u ng=2
xbxmn2 xbias.nx ibias xbias.ns1 0 copy_n w=20u l=2u ng=2
xbxmn3 xbias.ns2 xbias.nx 0 0 copy_n w=20u l=2u ng=2
xbxmn4 ibpre ibias xbias.ns2 0 copy_n w=20u l=2u ng=2
xbxmn5 xbias.ns3 xbias.nx 0 0 copy_n w=20u l=2u ng=2
xbxmn6 ibmul ibias xbias.ns3 0 copy_n w=20u l=2u ng=2
xbxmn7 xbias.ns4 xbias.nx 0 0 copy_n w=10u l=2u ng=1
xbxmn8 iblpf ibias xbias.ns4 0 copy_n w=10u l=2u ng=1
xbxmn9 xbias.ns5 xbias.nx 0 0 copy_n w=20u l=2u ng=2
xbxmn10 xbias.pb ibias xbias.ns5 0 copy_n w=20u l=2u ng=2
xbxmn11 refcm xbias.nx 0 0 copy_n w=20u l=2u ng=2
xbxmn13 xbias.ns6 xbias.nx 0 0 copy_n w=10u l=2u ng=1
xbxmn14 ibref ibias xbias.ns6 0 copy_n w=10u l=2u ng=1
xbxmn15 xbias.ns7 xbias.nx 0 0 copy_n w=20u l=2u ng=2
xbxmn16 xbias.qm ibias xbias.ns7 0 copy_n w=20u l=2u ng=2
xbxmn17 xbias.ns8 xbias.nx 0 0 copy_n w=10u l=2u ng=1
xbxmn18 xbias.ql ibias xbias.ns8 0 copy_n w=10u l=2u ng=1
xbxmp1 xbias.ps1 xbias.py vdd vdd copy_p w=50u l=2u ng=5
xbxmp2 xbias.py xbias.pb xbias.ps1 vdd copy_p w=50u l=2u ng=5
xbxmp3 xbias.ps2 xbias.py vdd vdd copy_p w=50u l=2u ng=5
xbxmp4 vcmi xbias.pb xbias.ps2 vdd copy_p w=50u l=2u ng=5
xbxmp5 xbias.ps3 xbias.py vdd vdd copy_p w=50u l=2u ng=5
xbxmp6 vda xbias.pb xbias.ps3 vdd copy_p w=50u l=2u ng=5
xbxmp7 xbias.ps4 xbias.py vdd vdd copy_p w=100u l=2u ng=10
xbxmp8 xbias.nref xbias.pb xbias.ps4 vdd copy_p w=100u l=2u ng=10

.control
set num_threads=1
set wr_singlescale

* bias cell saturation at rest
op
let ibias_ua = i(vibias) * 1e6
print ibias_ua
foreach device xmn1 xmn2 xmn3 xmn4 xmn5 xmn6 xmn7 xmn8 xmn9 xmn10 xmn11 xmn13 xmn14 xmn15 xmn16 xmn17 xmn18
  let margin = 1e3 * (@n.xb{$device}.xm.nsg13_hv_nmos[vds] - @n.xb{$device}.xm.nsg13_hv_nmos[vdss])
  echo "margin_bias_{$device}_mv = $&margin"
end
foreach device xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmp7 xmp8
  let margin = 1e3 * (@n.xb{$device}.xm.nsg13_hv_pmos[vds] - @n.xb{$device}.xm.nsg13_hv_pmos[vdss])
  echo "margin_bias_{$device}_mv = $&margin"
end

* save the copies' saturation and overdrive
foreach device xc1 xc2 xc11 xc12
  save @n.{$device}.xm.nsg13_hv_nmos[vds] @n.{$device}.xm.nsg13_hv_nmos[vdss]
end
foreach device xc3 xc6 xc13 xc16 xc9 xc10 xc19 xc20
  save @n.{$device}.xm.nsg13_hv_pmos[vds] @n.{$device}.xm.nsg13_hv_pmos[vdss]
end
foreach device xc4 xc5 xc7 xc8 xc14 xc15 xc17 xc18
  save @n.{$device}.xm.nsg13_hv_pmos[vgs] @n.{$device}.xm.nsg13_hv_pmos[vth]
end
save v(sx) v(sy) v(op) v(on)

* sweep both ports
dc vx -0.4 0.4 0.05 vy -0.4 0.4 0.05
wrdata linearity_grid.txt v(sx) v(sy) v(op)-v(on)

* least margin of each device over the grid
foreach device xc1 xc2 xc11 xc12
  let margin = 1e3 * vecmin(@n.{$device}.xm.nsg13_hv_nmos[vds] - @n.{$device}.xm.nsg13_hv_nmos[vdss])
  echo "margin_sat_{$device}_mv = $&margin"
end
foreach device xc3 xc6 xc13 xc16 xc9 xc10 xc19 xc20
  let margin = 1e3 * vecmin(@n.{$device}.xm.nsg13_hv_pmos[vds] - @n.{$device}.xm.nsg13_hv_pmos[vdss])
  echo "margin_sat_{$device}_mv = $&margin"
end
foreach device xc4 xc5 xc7 xc8 xc14 xc15 xc17 xc18
  let margin = 1e3 * vecmin(@n.{$device}.xm.nsg13_hv_pmos[vgs] - @n.{$device}.xm.nsg13_hv_pmos[vth])
  echo "margin_ov_{$device}_mv = $&margin"
end
.endc
.end

trim banks of the resonator core at 250 kHz, each bit alone against its bank with every bit off
.csparam supply={vdd}

* every port is held, so the branches of a bank add exactly
VAC1P z1p 0 dc 0.8 ac 0
VAC1N z1n 0 dc 0.8 ac 0
VAC2P z2p 0 dc 0.8 ac 0
VAC2N z2n 0 dc 0.8 ac 0
VBC1P vgp 0 0.8
VBC1N vgn 0 0.8
VBC2P vg2p 0 0.8
VBC2N vg2n 0 0.8
VX1P x1p 0 0.8
VX1N x1n 0 0.8
VX2P x2p 0 0.8
VX2N x2n 0 0.8

VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0
VT6 trim6 0 0
VT7 trim7 0 0
VT8 trim8 0 0

XDUT 0 vgp vgn z1p z1n x1p x1n vg2p vg2n z2p z2n x2p x2n
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 resonator_core

.control
* echo keeps five digits, too few for a 30 fF step on 10 pF, so the currents go
* to core_trim_currents.txt through print, for benches/core_trim.py
set numdgt=15
set tone = 250e3
echo frequency = $tone > core_trim_currents.txt

foreach bank c1p c1n c2p c2n
  alter va$bank acmag=1
  ac lin 1 $tone $tone
  let {$bank}_off = i(vb$bank)
  print {$bank}_off >> core_trim_currents.txt

  foreach bit 0 1 2 3 4 5 6 7 8
    alter vt$bit dc=$&supply
    ac lin 1 $tone $tone
    let {$bank}_bit{$bit} = i(vb$bank)
    print {$bank}_bit{$bit} >> core_trim_currents.txt
    alter vt$bit dc=0
  end

  alter va$bank acmag=0
end
.endc
.end

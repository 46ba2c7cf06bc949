* BIAS GENERATOR AND COMPARATOR AROUND THE VCM BUFFER
* ibias_vcm comes from the VGS/R generator, and vtop and vcmh carry the comparator's inputs, with
* its latch held in reset. The zero-current state of the generator is also a DC solution, so
* the operating point is seeded.
xbias vdd 0 en ibias ibias_vcm bias_vgsr
xcomparator vdd 0 vtop vcmh ibias latch dp dn comparator
vlatch latch 0 0
xloadp qp dp vdd 0 sg13g2_inv_1
xloadn qn dn vdd 0 sg13g2_inv_1
xwire_ibias ibias 0 cparasitic c=20f
.nodeset v(xbias.z)=0.6 v(xbias.x)=0.3
.option rshunt=1e12

Settling delay of the asynchronous decisions: rise and fall delays, supply charge, static current

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vref}

* GO
* Three cycles: the first after a long rest, the second after 2 ns low, as the handshake can
* leave it, and a third held high for 5.7 us, so that the cell has long settled when the static
* current is read. The second is held high for 4 us, so its charge is that of a whole decision.
* go comes straight from the source: a kit buffer driving it stopped on "timestep too small"
* at ff_hot_low_supply, and the source keeps go's charge off vdd.
vgo go 0 pwl(0 0 1u 0 1.0002u {vdd} 1.8u {vdd} 1.8002u 0
+ 1.802u 0 1.8022u {vdd} 5.8u {vdd} 5.8002u 0
+ 6.3u 0 6.3002u {vdd} 12.0u {vdd} 12.0002u 0)

* CELL
xdelay vdd 0 vref go settled settle_delay
cload settled 0 10f

* PREAMPLIFIER RECOVERY
* A comparator on its own supply, so that vdd carries the delay alone. Its input sits 0.5 x vref
* below and then above vcmh, as on the MSB trial of a zero or full-scale input. The latch decides
* there, and as it resets the input steps to half an LSB of the other sign. Both inputs are fed
* through 1 kohm and settle within 10 ns, so the recovery is the preamplifier's own.
vcomparator vddcomp 0 {vdd}
ven en 0 {vdd}
xbias vddcomp 0 en ibias ibias_vcm bias_vgsr
xcbiaswire ibias 0 cparasitic c=20f
xload_vcm ibias_vcm ibias_vcm 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vclk clk 0 pwl(0 0 2.997u 0 2.9972u {vdd} 3.002u {vdd} 3.0022u 0
+ 8.997u 0 8.9972u {vdd} 9.002u {vdd} 9.0022u 0)
vtopsrc topsrc 0 pwl(0 {-0.05*vref} 3u {-0.05*vref} 3.0002u {0.45*vref+vref/512}
+ 6u {0.45*vref+vref/512} 6.0002u {0.95*vref} 9u {0.95*vref} 9.0002u {0.45*vref-vref/512})
rtop topsrc vtop 1k
ctop vtop 0 1.6p
vcmhsrc cmhsrc 0 {0.45*vref}
rcmh cmhsrc vcmh 1k
ccmh vcmh 0 0.4p
xcomparator vddcomp 0 vtop vcmh ibias clk vddcomp dp dn done comparator
xloadp qp dp vddcomp 0 sg13g2_inv_1
xloadn qn dn vddcomp 0 sg13g2_inv_1
xloaddone qdone done vddcomp 0 sg13g2_inv_1

.control
set num_threads=1
save v(go) v(settled) i(vdd) i(vref) v(xcomparator.outa) v(xcomparator.outb) v(vtop) v(vcmh)
tran 0.05n 12.5u 0 0.5n
wrdata delay.dat v(go) v(settled) i(vdd) i(vref)
wrdata recovery.dat v(xcomparator.outa)-v(xcomparator.outb) v(vcmh)-v(vtop)
rusage all
.endc
.end

.subckt sampler vdd vss vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh vcm sample top_rst

* TOP-PLATE DRIVE
XITOPB topb top_rst vdd vss sg13g2_inv_1
XITOP top topb vdd vss sg13g2_inv_2

* TRACK DELAY
* Five delay cells hold the transmission gates a few ns behind sample on both edges, so the
* top plate opens first and the reference switches of the array never meet vin.
XD1 s1 sample vdd vss sg13g2_dlygate4sd3_1
XD2 s2 s1 vdd vss sg13g2_dlygate4sd3_1
XD3 s3 s2 vdd vss sg13g2_dlygate4sd3_1
XD4 s4 s3 vdd vss sg13g2_dlygate4sd3_1
XD5 s5 s4 vdd vss sg13g2_dlygate4sd3_1
XBTRK track s5 vdd vss sg13g2_buf_8
XITRK track_b s5 vdd vss sg13g2_inv_8

* TRANSMISSION GATES
* Widths scale with the line, so every line has the same RC. The MSB pair holds the line's
* delay under 1.5 ns at the ss_cold peak of 119 kohm um near vin = 0.55 V. The smallest lines
* get wider gates than their share, because the drawn array's wiring on them does not shrink.
XMN0 bp0 track vin vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
XMP0 bp0 track_b vin vdd sg13_lv_pmos w=1.82u l=0.13u ng=1 as=0.619p ad=0.619p ps=4.32u pd=4.32u
XMN1 bp1 track vin vss sg13_lv_nmos w=1.74u l=0.13u ng=1 as=0.592p ad=0.592p ps=4.16u pd=4.16u
XMP1 bp1 track_b vin vdd sg13_lv_pmos w=2.18u l=0.13u ng=1 as=0.741p ad=0.741p ps=5.04u pd=5.04u
XMN2 bp2 track vin vss sg13_lv_nmos w=2.52u l=0.13u ng=2 as=0.857p ad=0.857p ps=5.72u pd=5.72u
XMP2 bp2 track_b vin vdd sg13_lv_pmos w=3.15u l=0.13u ng=2 as=1.07p ad=1.07p ps=6.98u pd=6.98u
XMN3 bp3 track vin vss sg13_lv_nmos w=3.88u l=0.13u ng=2 as=1.32p ad=1.32p ps=8.43u pd=8.43u
XMP3 bp3 track_b vin vdd sg13_lv_pmos w=4.84u l=0.13u ng=2 as=1.65p ad=1.65p ps=10.4u pd=10.4u
XMN4 bp4 track vin vss sg13_lv_nmos w=7.75u l=0.13u ng=4 as=2.64p ad=2.64p ps=16.2u pd=16.2u
XMP4 bp4 track_b vin vdd sg13_lv_pmos w=9.69u l=0.13u ng=5 as=3.29p ad=3.29p ps=20.1u pd=20.1u
XMN5 bp5 track vin vss sg13_lv_nmos w=15.5u l=0.13u ng=8 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XMP5 bp5 track_b vin vdd sg13_lv_pmos w=19.4u l=0.13u ng=10 as=6.59p ad=6.59p ps=39.4u pd=39.4u
XMN6 bp6 track vin vss sg13_lv_nmos w=31u l=0.13u ng=16 as=10.5p ad=10.5p ps=62.7u pd=62.7u
XMP6 bp6 track_b vin vdd sg13_lv_pmos w=38.8u l=0.13u ng=19 as=13.2p ad=13.2p ps=78.2u pd=78.2u
XMN7 bp7 track vin vss sg13_lv_nmos w=62u l=0.13u ng=31 as=21.1p ad=21.1p ps=125u pd=125u
XMP7 bp7 track_b vin vdd sg13_lv_pmos w=77.5u l=0.13u ng=39 as=26.4p ad=26.4p ps=156u pd=156u
XMN8 bp8 track vin vss sg13_lv_nmos w=2.42u l=0.13u ng=2 as=0.823p ad=0.823p ps=5.52u pd=5.52u
XMP8 bp8 track_b vin vdd sg13_lv_pmos w=3.03u l=0.13u ng=2 as=1.03p ad=1.03p ps=6.74u pd=6.74u

* TOP-PLATE SWITCHES
* The PMOS of each pair carries the array's charge when the top plate is thrown above vdd at
* the start of sampling, where the NMOS alone is starved at ss_cold. vcmh carries about the
* capacitance of vtop once the comparator's balance capacitor is on it, so its pair is the same.
XMTOP vtop top vcm vss sg13_lv_nmos w=3.2u l=0.13u as=1.09p ad=1.09p ps=7.08u pd=7.08u
XMTOPP vtop topb vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCMH vcmh top vcm vss sg13_lv_nmos w=3.2u l=0.13u as=1.09p ad=1.09p ps=7.08u pd=7.08u
XMCMHP vcmh topb vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

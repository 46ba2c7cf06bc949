bandtag-sar sampler_track: tracking delay of the bottom-plate lines over the input range

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 20
vref_switch_source vref_switch_source 0 {vref}
rref_switch vref_switch_source vrefsw 20
ven en 0 {vdd}
ibias 0 ibias_vcm 250n
vsample sample 0 {vdd}
vtop_rst top_rst 0 {vdd}
* A staircase of 25 mV steps, each held 1.2 us so that the Vcm loop settles.
vin_source vin_source 0 pwl(0 0
+ 1.2u {0*vref} 1.201u {0.025*vref}
+ 2.4u {0.025*vref} 2.401u {0.05*vref}
+ 3.6u {0.05*vref} 3.601u {0.075*vref}
+ 4.8u {0.075*vref} 4.801u {0.1*vref}
+ 6u {0.1*vref} 6.001u {0.125*vref}
+ 7.2u {0.125*vref} 7.201u {0.15*vref}
+ 8.4u {0.15*vref} 8.401u {0.175*vref}
+ 9.6u {0.175*vref} 9.601u {0.2*vref}
+ 10.8u {0.2*vref} 10.801u {0.225*vref}
+ 12u {0.225*vref} 12.001u {0.25*vref}
+ 13.2u {0.25*vref} 13.201u {0.275*vref}
+ 14.4u {0.275*vref} 14.401u {0.3*vref}
+ 15.6u {0.3*vref} 15.601u {0.325*vref}
+ 16.8u {0.325*vref} 16.801u {0.35*vref}
+ 18u {0.35*vref} 18.001u {0.375*vref}
+ 19.2u {0.375*vref} 19.201u {0.4*vref}
+ 20.4u {0.4*vref} 20.401u {0.425*vref}
+ 21.6u {0.425*vref} 21.601u {0.45*vref}
+ 22.8u {0.45*vref} 22.801u {0.475*vref}
+ 24u {0.475*vref} 24.001u {0.5*vref}
+ 25.2u {0.5*vref} 25.201u {0.525*vref}
+ 26.4u {0.525*vref} 26.401u {0.55*vref}
+ 27.6u {0.55*vref} 27.601u {0.575*vref}
+ 28.8u {0.575*vref} 28.801u {0.6*vref}
+ 30u {0.6*vref} 30.001u {0.625*vref}
+ 31.2u {0.625*vref} 31.201u {0.65*vref}
+ 32.4u {0.65*vref} 32.401u {0.675*vref}
+ 33.6u {0.675*vref} 33.601u {0.7*vref}
+ 34.8u {0.7*vref} 34.801u {0.725*vref}
+ 36u {0.725*vref} 36.001u {0.75*vref}
+ 37.2u {0.75*vref} 37.201u {0.775*vref}
+ 38.4u {0.775*vref} 38.401u {0.8*vref}
+ 39.6u {0.8*vref} 39.601u {0.825*vref}
+ 40.8u {0.825*vref} 40.801u {0.85*vref}
+ 42u {0.85*vref} 42.001u {0.875*vref}
+ 43.2u {0.875*vref} 43.201u {0.9*vref}
+ 44.4u {0.9*vref} 44.401u {0.925*vref}
+ 45.6u {0.925*vref} 45.601u {0.95*vref}
+ 46.8u {0.95*vref} 46.801u {0.975*vref}
+ 48u {0.975*vref} 48.001u {1*vref} 49.2u {1*vref})
rin vin_source vin 1k

* REFERENCE SWITCHES OF THE ARRAY
vrn rn 0 0
vrp rp 0 {vdd}
vrn8 rn8 0 0
xrn0 bp0 rn 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrp0 bp0 rp vrefsw vrefsw sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrn1 bp1 rn 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrp1 bp1 rp vrefsw vrefsw sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrn2 bp2 rn 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xrp2 bp2 rp vrefsw vrefsw sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xrn3 bp3 rn 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xrp3 bp3 rp vrefsw vrefsw sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrn4 bp4 rn 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrp4 bp4 rp vrefsw vrefsw sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xrn5 bp5 rn 0 0 sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xrp5 bp5 rp vrefsw vrefsw sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xrn6 bp6 rn 0 0 sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xrp6 bp6 rp vrefsw vrefsw sg13_lv_pmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xrn7 bp7 rn 0 0 sg13_lv_nmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u
xrp7 bp7 rp vrefsw vrefsw sg13_lv_pmos w=12.8u l=0.13u as=4.352p ad=4.352p ps=26.28u pd=26.28u
xrn8 bp8 rn8 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SAMPLER
xdut vdd 0 vref en ibias_vcm vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh sample top_rst sampler

* The run stays in a sampling phase, where the sink's gate floats. This 1 Gohm resistor gives it
* its bias in the operating point, as the reset phase does in the converter.
rhold xdut.gn xdut.vbs 1g

* ARRAY AND WIRING
xc0_0 vtop bp0 cap_cmim w=2u l=2u
xc1_0 vtop bp1 cap_cmim w=2u l=2u
xc1_1 vtop bp1 cap_cmim w=2u l=2u
xc2_0 vtop bp2 cap_cmim w=2u l=2u
xc2_1 vtop bp2 cap_cmim w=2u l=2u
xc2_2 vtop bp2 cap_cmim w=2u l=2u
xc2_3 vtop bp2 cap_cmim w=2u l=2u
xc3_0 vtop bp3 cap_cmim w=2u l=2u
xc3_1 vtop bp3 cap_cmim w=2u l=2u
xc3_2 vtop bp3 cap_cmim w=2u l=2u
xc3_3 vtop bp3 cap_cmim w=2u l=2u
xc3_4 vtop bp3 cap_cmim w=2u l=2u
xc3_5 vtop bp3 cap_cmim w=2u l=2u
xc3_6 vtop bp3 cap_cmim w=2u l=2u
xc3_7 vtop bp3 cap_cmim w=2u l=2u
xc4_0 vtop bp4 cap_cmim w=2u l=2u
xc4_1 vtop bp4 cap_cmim w=2u l=2u
xc4_2 vtop bp4 cap_cmim w=2u l=2u
xc4_3 vtop bp4 cap_cmim w=2u l=2u
xc4_4 vtop bp4 cap_cmim w=2u l=2u
xc4_5 vtop bp4 cap_cmim w=2u l=2u
xc4_6 vtop bp4 cap_cmim w=2u l=2u
xc4_7 vtop bp4 cap_cmim w=2u l=2u
xc4_8 vtop bp4 cap_cmim w=2u l=2u
xc4_9 vtop bp4 cap_cmim w=2u l=2u
xc4_10 vtop bp4 cap_cmim w=2u l=2u
xc4_11 vtop bp4 cap_cmim w=2u l=2u
xc4_12 vtop bp4 cap_cmim w=2u l=2u
xc4_13 vtop bp4 cap_cmim w=2u l=2u
xc4_14 vtop bp4 cap_cmim w=2u l=2u
xc4_15 vtop bp4 cap_cmim w=2u l=2u
xc5_0 vtop bp5 cap_cmim w=2u l=2u
xc5_1 vtop bp5 cap_cmim w=2u l=2u
xc5_2 vtop bp5 cap_cmim w=2u l=2u
xc5_3 vtop bp5 cap_cmim w=2u l=2u
xc5_4 vtop bp5 cap_cmim w=2u l=2u
xc5_5 vtop bp5 cap_cmim w=2u l=2u
xc5_6 vtop bp5 cap_cmim w=2u l=2u
xc5_7 vtop bp5 cap_cmim w=2u l=2u
xc5_8 vtop bp5 cap_cmim w=2u l=2u
xc5_9 vtop bp5 cap_cmim w=2u l=2u
xc5_10 vtop bp5 cap_cmim w=2u l=2u
xc5_11 vtop bp5 cap_cmim w=2u l=2u
xc5_12 vtop bp5 cap_cmim w=2u l=2u
xc5_13 vtop bp5 cap_cmim w=2u l=2u
xc5_14 vtop bp5 cap_cmim w=2u l=2u
xc5_15 vtop bp5 cap_cmim w=2u l=2u
xc5_16 vtop bp5 cap_cmim w=2u l=2u
xc5_17 vtop bp5 cap_cmim w=2u l=2u
xc5_18 vtop bp5 cap_cmim w=2u l=2u
xc5_19 vtop bp5 cap_cmim w=2u l=2u
xc5_20 vtop bp5 cap_cmim w=2u l=2u
xc5_21 vtop bp5 cap_cmim w=2u l=2u
xc5_22 vtop bp5 cap_cmim w=2u l=2u
xc5_23 vtop bp5 cap_cmim w=2u l=2u
xc5_24 vtop bp5 cap_cmim w=2u l=2u
xc5_25 vtop bp5 cap_cmim w=2u l=2u
xc5_26 vtop bp5 cap_cmim w=2u l=2u
xc5_27 vtop bp5 cap_cmim w=2u l=2u
xc5_28 vtop bp5 cap_cmim w=2u l=2u
xc5_29 vtop bp5 cap_cmim w=2u l=2u
xc5_30 vtop bp5 cap_cmim w=2u l=2u
xc5_31 vtop bp5 cap_cmim w=2u l=2u
xc6_0 vtop bp6 cap_cmim w=2u l=2u
xc6_1 vtop bp6 cap_cmim w=2u l=2u
xc6_2 vtop bp6 cap_cmim w=2u l=2u
xc6_3 vtop bp6 cap_cmim w=2u l=2u
xc6_4 vtop bp6 cap_cmim w=2u l=2u
xc6_5 vtop bp6 cap_cmim w=2u l=2u
xc6_6 vtop bp6 cap_cmim w=2u l=2u
xc6_7 vtop bp6 cap_cmim w=2u l=2u
xc6_8 vtop bp6 cap_cmim w=2u l=2u
xc6_9 vtop bp6 cap_cmim w=2u l=2u
xc6_10 vtop bp6 cap_cmim w=2u l=2u
xc6_11 vtop bp6 cap_cmim w=2u l=2u
xc6_12 vtop bp6 cap_cmim w=2u l=2u
xc6_13 vtop bp6 cap_cmim w=2u l=2u
xc6_14 vtop bp6 cap_cmim w=2u l=2u
xc6_15 vtop bp6 cap_cmim w=2u l=2u
xc6_16 vtop bp6 cap_cmim w=2u l=2u
xc6_17 vtop bp6 cap_cmim w=2u l=2u
xc6_18 vtop bp6 cap_cmim w=2u l=2u
xc6_19 vtop bp6 cap_cmim w=2u l=2u
xc6_20 vtop bp6 cap_cmim w=2u l=2u
xc6_21 vtop bp6 cap_cmim w=2u l=2u
xc6_22 vtop bp6 cap_cmim w=2u l=2u
xc6_23 vtop bp6 cap_cmim w=2u l=2u
xc6_24 vtop bp6 cap_cmim w=2u l=2u
xc6_25 vtop bp6 cap_cmim w=2u l=2u
xc6_26 vtop bp6 cap_cmim w=2u l=2u
xc6_27 vtop bp6 cap_cmim w=2u l=2u
xc6_28 vtop bp6 cap_cmim w=2u l=2u
xc6_29 vtop bp6 cap_cmim w=2u l=2u
xc6_30 vtop bp6 cap_cmim w=2u l=2u
xc6_31 vtop bp6 cap_cmim w=2u l=2u
xc6_32 vtop bp6 cap_cmim w=2u l=2u
xc6_33 vtop bp6 cap_cmim w=2u l=2u
xc6_34 vtop bp6 cap_cmim w=2u l=2u
xc6_35 vtop bp6 cap_cmim w=2u l=2u
xc6_36 vtop bp6 cap_cmim w=2u l=2u
xc6_37 vtop bp6 cap_cmim w=2u l=2u
xc6_38 vtop bp6 cap_cmim w=2u l=2u
xc6_39 vtop bp6 cap_cmim w=2u l=2u
xc6_40 vtop bp6 cap_cmim w=2u l=2u
xc6_41 vtop bp6 cap_cmim w=2u l=2u
xc6_42 vtop bp6 cap_cmim w=2u l=2u
xc6_43 vtop bp6 cap_cmim w=2u l=2u
xc6_44 vtop bp6 cap_cmim w=2u l=2u
xc6_45 vtop bp6 cap_cmim w=2u l=2u
xc6_46 vtop bp6 cap_cmim w=2u l=2u
xc6_47 vtop bp6 cap_cmim w=2u l=2u
xc6_48 vtop bp6 cap_cmim w=2u l=2u
xc6_49 vtop bp6 cap_cmim w=2u l=2u
xc6_50 vtop bp6 cap_cmim w=2u l=2u
xc6_51 vtop bp6 cap_cmim w=2u l=2u
xc6_52 vtop bp6 cap_cmim w=2u l=2u
xc6_53 vtop bp6 cap_cmim w=2u l=2u
xc6_54 vtop bp6 cap_cmim w=2u l=2u
xc6_55 vtop bp6 cap_cmim w=2u l=2u
xc6_56 vtop bp6 cap_cmim w=2u l=2u
xc6_57 vtop bp6 cap_cmim w=2u l=2u
xc6_58 vtop bp6 cap_cmim w=2u l=2u
xc6_59 vtop bp6 cap_cmim w=2u l=2u
xc6_60 vtop bp6 cap_cmim w=2u l=2u
xc6_61 vtop bp6 cap_cmim w=2u l=2u
xc6_62 vtop bp6 cap_cmim w=2u l=2u
xc6_63 vtop bp6 cap_cmim w=2u l=2u
xc7_0 vtop bp7 cap_cmim w=2u l=2u
xc7_1 vtop bp7 cap_cmim w=2u l=2u
xc7_2 vtop bp7 cap_cmim w=2u l=2u
xc7_3 vtop bp7 cap_cmim w=2u l=2u
xc7_4 vtop bp7 cap_cmim w=2u l=2u
xc7_5 vtop bp7 cap_cmim w=2u l=2u
xc7_6 vtop bp7 cap_cmim w=2u l=2u
xc7_7 vtop bp7 cap_cmim w=2u l=2u
xc7_8 vtop bp7 cap_cmim w=2u l=2u
xc7_9 vtop bp7 cap_cmim w=2u l=2u
xc7_10 vtop bp7 cap_cmim w=2u l=2u
xc7_11 vtop bp7 cap_cmim w=2u l=2u
xc7_12 vtop bp7 cap_cmim w=2u l=2u
xc7_13 vtop bp7 cap_cmim w=2u l=2u
xc7_14 vtop bp7 cap_cmim w=2u l=2u
xc7_15 vtop bp7 cap_cmim w=2u l=2u
xc7_16 vtop bp7 cap_cmim w=2u l=2u
xc7_17 vtop bp7 cap_cmim w=2u l=2u
xc7_18 vtop bp7 cap_cmim w=2u l=2u
xc7_19 vtop bp7 cap_cmim w=2u l=2u
xc7_20 vtop bp7 cap_cmim w=2u l=2u
xc7_21 vtop bp7 cap_cmim w=2u l=2u
xc7_22 vtop bp7 cap_cmim w=2u l=2u
xc7_23 vtop bp7 cap_cmim w=2u l=2u
xc7_24 vtop bp7 cap_cmim w=2u l=2u
xc7_25 vtop bp7 cap_cmim w=2u l=2u
xc7_26 vtop bp7 cap_cmim w=2u l=2u
xc7_27 vtop bp7 cap_cmim w=2u l=2u
xc7_28 vtop bp7 cap_cmim w=2u l=2u
xc7_29 vtop bp7 cap_cmim w=2u l=2u
xc7_30 vtop bp7 cap_cmim w=2u l=2u
xc7_31 vtop bp7 cap_cmim w=2u l=2u
xc7_32 vtop bp7 cap_cmim w=2u l=2u
xc7_33 vtop bp7 cap_cmim w=2u l=2u
xc7_34 vtop bp7 cap_cmim w=2u l=2u
xc7_35 vtop bp7 cap_cmim w=2u l=2u
xc7_36 vtop bp7 cap_cmim w=2u l=2u
xc7_37 vtop bp7 cap_cmim w=2u l=2u
xc7_38 vtop bp7 cap_cmim w=2u l=2u
xc7_39 vtop bp7 cap_cmim w=2u l=2u
xc7_40 vtop bp7 cap_cmim w=2u l=2u
xc7_41 vtop bp7 cap_cmim w=2u l=2u
xc7_42 vtop bp7 cap_cmim w=2u l=2u
xc7_43 vtop bp7 cap_cmim w=2u l=2u
xc7_44 vtop bp7 cap_cmim w=2u l=2u
xc7_45 vtop bp7 cap_cmim w=2u l=2u
xc7_46 vtop bp7 cap_cmim w=2u l=2u
xc7_47 vtop bp7 cap_cmim w=2u l=2u
xc7_48 vtop bp7 cap_cmim w=2u l=2u
xc7_49 vtop bp7 cap_cmim w=2u l=2u
xc7_50 vtop bp7 cap_cmim w=2u l=2u
xc7_51 vtop bp7 cap_cmim w=2u l=2u
xc7_52 vtop bp7 cap_cmim w=2u l=2u
xc7_53 vtop bp7 cap_cmim w=2u l=2u
xc7_54 vtop bp7 cap_cmim w=2u l=2u
xc7_55 vtop bp7 cap_cmim w=2u l=2u
xc7_56 vtop bp7 cap_cmim w=2u l=2u
xc7_57 vtop bp7 cap_cmim w=2u l=2u
xc7_58 vtop bp7 cap_cmim w=2u l=2u
xc7_59 vtop bp7 cap_cmim w=2u l=2u
xc7_60 vtop bp7 cap_cmim w=2u l=2u
xc7_61 vtop bp7 cap_cmim w=2u l=2u
xc7_62 vtop bp7 cap_cmim w=2u l=2u
xc7_63 vtop bp7 cap_cmim w=2u l=2u
xc7_64 vtop bp7 cap_cmim w=2u l=2u
xc7_65 vtop bp7 cap_cmim w=2u l=2u
xc7_66 vtop bp7 cap_cmim w=2u l=2u
xc7_67 vtop bp7 cap_cmim w=2u l=2u
xc7_68 vtop bp7 cap_cmim w=2u l=2u
xc7_69 vtop bp7 cap_cmim w=2u l=2u
xc7_70 vtop bp7 cap_cmim w=2u l=2u
xc7_71 vtop bp7 cap_cmim w=2u l=2u
xc7_72 vtop bp7 cap_cmim w=2u l=2u
xc7_73 vtop bp7 cap_cmim w=2u l=2u
xc7_74 vtop bp7 cap_cmim w=2u l=2u
xc7_75 vtop bp7 cap_cmim w=2u l=2u
xc7_76 vtop bp7 cap_cmim w=2u l=2u
xc7_77 vtop bp7 cap_cmim w=2u l=2u
xc7_78 vtop bp7 cap_cmim w=2u l=2u
xc7_79 vtop bp7 cap_cmim w=2u l=2u
xc7_80 vtop bp7 cap_cmim w=2u l=2u
xc7_81 vtop bp7 cap_cmim w=2u l=2u
xc7_82 vtop bp7 cap_cmim w=2u l=2u
xc7_83 vtop bp7 cap_cmim w=2u l=2u
xc7_84 vtop bp7 cap_cmim w=2u l=2u
xc7_85 vtop bp7 cap_cmim w=2u l=2u
xc7_86 vtop bp7 cap_cmim w=2u l=2u
xc7_87 vtop bp7 cap_cmim w=2u l=2u
xc7_88 vtop bp7 cap_cmim w=2u l=2u
xc7_89 vtop bp7 cap_cmim w=2u l=2u
xc7_90 vtop bp7 cap_cmim w=2u l=2u
xc7_91 vtop bp7 cap_cmim w=2u l=2u
xc7_92 vtop bp7 cap_cmim w=2u l=2u
xc7_93 vtop bp7 cap_cmim w=2u l=2u
xc7_94 vtop bp7 cap_cmim w=2u l=2u
xc7_95 vtop bp7 cap_cmim w=2u l=2u
xc7_96 vtop bp7 cap_cmim w=2u l=2u
xc7_97 vtop bp7 cap_cmim w=2u l=2u
xc7_98 vtop bp7 cap_cmim w=2u l=2u
xc7_99 vtop bp7 cap_cmim w=2u l=2u
xc7_100 vtop bp7 cap_cmim w=2u l=2u
xc7_101 vtop bp7 cap_cmim w=2u l=2u
xc7_102 vtop bp7 cap_cmim w=2u l=2u
xc7_103 vtop bp7 cap_cmim w=2u l=2u
xc7_104 vtop bp7 cap_cmim w=2u l=2u
xc7_105 vtop bp7 cap_cmim w=2u l=2u
xc7_106 vtop bp7 cap_cmim w=2u l=2u
xc7_107 vtop bp7 cap_cmim w=2u l=2u
xc7_108 vtop bp7 cap_cmim w=2u l=2u
xc7_109 vtop bp7 cap_cmim w=2u l=2u
xc7_110 vtop bp7 cap_cmim w=2u l=2u
xc7_111 vtop bp7 cap_cmim w=2u l=2u
xc7_112 vtop bp7 cap_cmim w=2u l=2u
xc7_113 vtop bp7 cap_cmim w=2u l=2u
xc7_114 vtop bp7 cap_cmim w=2u l=2u
xc7_115 vtop bp7 cap_cmim w=2u l=2u
xc7_116 vtop bp7 cap_cmim w=2u l=2u
xc7_117 vtop bp7 cap_cmim w=2u l=2u
xc7_118 vtop bp7 cap_cmim w=2u l=2u
xc7_119 vtop bp7 cap_cmim w=2u l=2u
xc7_120 vtop bp7 cap_cmim w=2u l=2u
xc7_121 vtop bp7 cap_cmim w=2u l=2u
xc7_122 vtop bp7 cap_cmim w=2u l=2u
xc7_123 vtop bp7 cap_cmim w=2u l=2u
xc7_124 vtop bp7 cap_cmim w=2u l=2u
xc7_125 vtop bp7 cap_cmim w=2u l=2u
xc7_126 vtop bp7 cap_cmim w=2u l=2u
xc7_127 vtop bp7 cap_cmim w=2u l=2u
xc8_0 vtop bp8 cap_cmim w=2u l=2u
xh0 vcmh 0 cap_cmim w=2u l=2u
xh1 vcmh 0 cap_cmim w=2u l=2u
xh2 vcmh 0 cap_cmim w=2u l=2u
xh3 vcmh 0 cap_cmim w=2u l=2u
xh4 vcmh 0 cap_cmim w=2u l=2u
xh5 vcmh 0 cap_cmim w=2u l=2u
xh6 vcmh 0 cap_cmim w=2u l=2u
xh7 vcmh 0 cap_cmim w=2u l=2u
xh8 vcmh 0 cap_cmim w=2u l=2u
xh9 vcmh 0 cap_cmim w=2u l=2u
xh10 vcmh 0 cap_cmim w=2u l=2u
xh11 vcmh 0 cap_cmim w=2u l=2u
xh12 vcmh 0 cap_cmim w=2u l=2u
xh13 vcmh 0 cap_cmim w=2u l=2u
xh14 vcmh 0 cap_cmim w=2u l=2u
xh15 vcmh 0 cap_cmim w=2u l=2u
xh16 vcmh 0 cap_cmim w=2u l=2u
xh17 vcmh 0 cap_cmim w=2u l=2u
xh18 vcmh 0 cap_cmim w=2u l=2u
xh19 vcmh 0 cap_cmim w=2u l=2u
xh20 vcmh 0 cap_cmim w=2u l=2u
xh21 vcmh 0 cap_cmim w=2u l=2u
xh22 vcmh 0 cap_cmim w=2u l=2u
xh23 vcmh 0 cap_cmim w=2u l=2u
xh24 vcmh 0 cap_cmim w=2u l=2u
xh25 vcmh 0 cap_cmim w=2u l=2u
xh26 vcmh 0 cap_cmim w=2u l=2u
xh27 vcmh 0 cap_cmim w=2u l=2u
xh28 vcmh 0 cap_cmim w=2u l=2u
xh29 vcmh 0 cap_cmim w=2u l=2u
xh30 vcmh 0 cap_cmim w=2u l=2u
xh31 vcmh 0 cap_cmim w=2u l=2u
xh32 vcmh 0 cap_cmim w=2u l=2u
xh33 vcmh 0 cap_cmim w=2u l=2u
xh34 vcmh 0 cap_cmim w=2u l=2u
xh35 vcmh 0 cap_cmim w=2u l=2u
xh36 vcmh 0 cap_cmim w=2u l=2u
xh37 vcmh 0 cap_cmim w=2u l=2u
xh38 vcmh 0 cap_cmim w=2u l=2u
xh39 vcmh 0 cap_cmim w=2u l=2u
xh40 vcmh 0 cap_cmim w=2u l=2u
xh41 vcmh 0 cap_cmim w=2u l=2u
xh42 vcmh 0 cap_cmim w=2u l=2u
xh43 vcmh 0 cap_cmim w=2u l=2u
xh44 vcmh 0 cap_cmim w=2u l=2u
xh45 vcmh 0 cap_cmim w=2u l=2u
xh46 vcmh 0 cap_cmim w=2u l=2u
xh47 vcmh 0 cap_cmim w=2u l=2u
xh48 vcmh 0 cap_cmim w=2u l=2u
xh49 vcmh 0 cap_cmim w=2u l=2u
xh50 vcmh 0 cap_cmim w=2u l=2u
xh51 vcmh 0 cap_cmim w=2u l=2u
xh52 vcmh 0 cap_cmim w=2u l=2u
xh53 vcmh 0 cap_cmim w=2u l=2u
xh54 vcmh 0 cap_cmim w=2u l=2u
xh55 vcmh 0 cap_cmim w=2u l=2u
xh56 vcmh 0 cap_cmim w=2u l=2u
xh57 vcmh 0 cap_cmim w=2u l=2u
xh58 vcmh 0 cap_cmim w=2u l=2u
xh59 vcmh 0 cap_cmim w=2u l=2u
xh60 vcmh 0 cap_cmim w=2u l=2u
xh61 vcmh 0 cap_cmim w=2u l=2u
xh62 vcmh 0 cap_cmim w=2u l=2u
xh63 vcmh 0 cap_cmim w=2u l=2u
xw0 bp0 0 cparasitic c=0.6f
xw1 bp1 0 cparasitic c=1.2f
xw2 bp2 0 cparasitic c=2.4f
xw3 bp3 0 cparasitic c=4.8f
xw4 bp4 0 cparasitic c=9.6f
xw5 bp5 0 cparasitic c=19.2f
xw6 bp6 0 cparasitic c=38.4f
xw7 bp7 0 cparasitic c=76.8f
xw8 bp8 0 cparasitic c=0.6f
xwtop vtop 0 cparasitic c=20f
xwcmh vcmh 0 cparasitic c=10f
xwin vin 0 cparasitic c=20f

.control
set num_threads=1
save v(vin_source) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bp8)
tran 0.5n 49.2u 0 2n
wrdata track.dat v(vin_source) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bp8)
.endc
.end

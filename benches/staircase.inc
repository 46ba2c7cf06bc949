* Each level sits at the centre of its code; the input moves just after sampling starts.
vlevel vin_source 0 pwl(0 {0.005859*vref}
+ 13.505u {0.005859*vref} 13.515u {0.994141*vref}
+ 23.505u {0.994141*vref} 23.515u {0.072266*vref}
+ 33.505u {0.072266*vref} 33.515u {0.927734*vref}
+ 43.505u {0.927734*vref} 43.515u {0.138672*vref}
+ 53.505u {0.138672*vref} 53.515u {0.861328*vref}
+ 63.505u {0.861328*vref} 63.515u {0.205078*vref}
+ 73.505u {0.205078*vref} 73.515u {0.794922*vref}
+ 83.505u {0.794922*vref} 83.515u {0.267578*vref}
+ 93.505u {0.267578*vref} 93.515u {0.732422*vref}
+ 103.505u {0.732422*vref} 103.515u {0.333984*vref}
+ 113.505u {0.333984*vref} 113.515u {0.666016*vref}
+ 123.505u {0.666016*vref} 123.515u {0.400391*vref}
+ 133.505u {0.400391*vref} 133.515u {0.599609*vref}
+ 143.505u {0.599609*vref} 143.515u {0.466797*vref}
+ 153.505u {0.466797*vref} 153.515u {0.533203*vref})
rin vin_source vin 1k


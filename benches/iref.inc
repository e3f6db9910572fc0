* bench reference: cascoded PMOS current source of kit devices on VDD
* The output pair sits on VDDOUT, the macro's side of the supply meter, so its 10 uA is counted.
.subckt iref_source VDD VDDOUT VSS OUT
Ipg pg VSS 10u
Ipc pc VSS 2u
XM1 dm pg VDD VDD sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u    $ diode side, long for matching
XM2 pg pc dm VDD sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u     $ diode-side cascode, so drains match
XM3 mid pg VDDOUT VDDOUT sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u   $ source, copy of XM1
XM4 OUT pc mid VDDOUT sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u   $ cascode, copy of XM2
XM5 pc pc VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ cascode gate, weak diode: over 40 Mohm out
Cwire OUT VSS 0.2p
.ends iref_source

* wavetherm bipolar core
.subckt wt_core VSS A B R2T T1 D1X D1Y T2 D2X D2Y
* QA and QB are 16 unit npn13G2 each, one instance per unit so that every unit gets its own IS draw.
* R1 is 10 and R2 is 28 equal rppd segments, so alpha = (1/2)/(1/6) * 28/10 = 8.4.
* Self-heating is off in every unit (selft=0). The kit's thermal node returns NaN in the
* operating point of the whole sensor, and a unit dissipates under 0.5 uW, less than 10 mK.

* group A, 8 uA in 16 units
XQA1 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA2 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA3 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA4 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA5 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA6 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA7 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA8 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA9 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA10 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA11 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA12 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA13 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA14 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA15 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw
XQA16 A A VSS VSS npn13G2 Nx=1 selft=0 ; unit at 0.5 uA, own IS draw

* group B, 1 uA in 16 units, so the density ratio is 8
XQB1 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB2 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB3 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB4 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB5 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB6 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB7 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB8 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB9 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB10 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB11 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB12 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB13 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB14 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB15 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw
XQB16 BQ BQ VSS VSS npn13G2 Nx=1 selft=0 ; unit at 62.5 nA, own IS draw

* R1, 10 x 5.46 kOhm, sets 1 uA from dVBE = 55 mV
XR1_1 B r1_1 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R2 segment
XR1_2 r1_1 r1_2 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R2 segment
XR1_3 r1_2 r1_3 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R2 segment
XR1_4 r1_3 r1_4 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R2 segment
XR1_5 r1_4 r1_5 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R2 segment
XR1_6 r1_5 r1_6 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R2 segment
XR1_7 r1_6 r1_7 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R2 segment
XR1_8 r1_7 r1_8 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R2 segment
XR1_9 r1_8 r1_9 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R2 segment
XR1_10 r1_9 BQ VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R2 segment

* R2, 28 segments of the same size, 153 kOhm, gives 4.2 uA from VBE
XR2_1 R2T r2_1 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_2 r2_1 r2_2 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_3 r2_2 r2_3 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_4 r2_3 r2_4 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_5 r2_4 r2_5 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_6 r2_5 r2_6 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_7 r2_6 r2_7 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_8 r2_7 r2_8 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_9 r2_8 r2_9 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_10 r2_9 r2_10 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_11 r2_10 r2_11 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_12 r2_11 r2_12 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_13 r2_12 r2_13 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_14 r2_13 r2_14 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_15 r2_14 r2_15 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_16 r2_15 r2_16 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_17 r2_16 r2_17 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_18 r2_17 r2_18 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_19 r2_18 r2_19 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_20 r2_19 r2_20 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_21 r2_20 r2_21 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_22 r2_21 r2_22 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_23 r2_22 r2_23 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_24 r2_23 r2_24 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_25 r2_24 r2_25 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_26 r2_25 r2_26 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_27 r2_26 r2_27 VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment
XR2_28 r2_27 VSS VSS rppd w=1u l=21u b=0 ; 5.46 kOhm segment, same as every R1 segment

* op-amp 1 input pair, 1296 um2 each for sigma(Vos) near 0.18 mV
XM1X D1X A T1 T1 sg13_hv_pmos w=36u l=36u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u ; 36x36 um for sigma(Vos) near 0.18 mV
XM1Y D1Y B T1 T1 sg13_hv_pmos w=36u l=36u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u ; matches XM1X

* op-amp 2 input pair, 80 um2 each, keeps the R2 node light
XM2X D2X A T2 T2 sg13_hv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 80 um2 for 1 mV offset, light on R2T
XM2Y D2Y R2T T2 T2 sg13_hv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches XM2X
.ends wt_core

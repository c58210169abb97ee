# mirror, written by glade
VERSION 5.8 ; 
MACRO mirror
    CLASS BLOCK  ;
    FOREIGN mirror 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 9.160 BY 2.310 ;
    PIN iref 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.860 0.860 2.020 2.010 ; 
                RECT 7.140 0.860 7.300 2.010 ; 
                RECT 1.350 2.010 7.810 2.310 ; 
        END 
    END iref 
    PIN iout 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.620 0.860 3.780 1.800 ; 
                RECT 3.550 1.175 3.850 1.485 ; 
                RECT 5.380 0.860 5.540 1.800 ; 
                RECT 5.310 1.175 5.610 1.485 ; 
            LAYER Metal2 ;
                RECT 0.030 1.180 9.130 1.480 ; 
        END 
    END iout 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.100 0.680 0.260 1.800 ; 
                RECT 0.980 0.680 1.140 1.800 ; 
                RECT 2.740 0.680 2.900 1.800 ; 
                RECT 4.500 0.680 4.660 1.800 ; 
                RECT 6.260 0.680 6.420 1.800 ; 
                RECT 8.020 0.680 8.180 1.800 ; 
                RECT 8.900 0.680 9.060 1.800 ; 
                RECT 0.030 0.030 9.130 0.330 ; 
                RECT 0.030 0.030 9.130 0.680 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.370 0.830 0.870 1.830 ; 
            RECT 1.250 0.830 1.750 1.830 ; 
            RECT 2.130 0.830 2.630 1.830 ; 
            RECT 3.010 0.830 3.510 1.830 ; 
            RECT 3.890 0.830 4.390 1.830 ; 
            RECT 4.770 0.830 5.270 1.830 ; 
            RECT 5.650 0.830 6.150 1.830 ; 
            RECT 6.530 0.830 7.030 1.830 ; 
            RECT 7.410 0.830 7.910 1.830 ; 
            RECT 8.290 0.830 8.790 1.830 ; 
    END 
END mirror 
END LIBRARY 


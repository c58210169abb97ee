# delay_cell, written by glade
VERSION 5.8 ; 
MACRO delay_cell
    CLASS BLOCK  ;
    FOREIGN delay_cell 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.120 BY 3.610 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.370 1.430 0.670 1.730 ; 
                RECT 0.370 1.430 0.670 1.730 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.450 1.430 2.750 1.730 ; 
                RECT 2.450 1.430 2.750 1.730 ; 
        END 
    END inn 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.890 0.990 1.050 2.570 ; 
                RECT 1.650 1.430 1.880 2.130 ; 
                RECT 0.850 1.430 1.060 1.720 ; 
                RECT 0.890 0.990 1.050 2.570 ; 
            LAYER Metal2 ;
                RECT 0.810 1.475 1.910 1.675 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.240 1.430 1.470 2.130 ; 
                RECT 2.070 0.990 2.230 2.570 ; 
                RECT 2.060 1.840 2.270 2.130 ; 
                RECT 2.070 0.990 2.230 2.570 ; 
            LAYER Metal2 ;
                RECT 1.210 1.885 2.310 2.085 ; 
        END 
    END outn 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.380 2.310 0.540 3.370 ; 
                RECT 1.480 2.310 1.640 3.370 ; 
                RECT 2.580 2.310 2.740 3.370 ; 
                RECT 0.240 3.070 2.880 3.370 ; 
                RECT 0.000 3.070 3.120 3.370 ; 
                RECT 0.000 3.070 3.120 3.370 ; 
        END 
    END vdd 
    PIN ctrl 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.380 0.510 0.540 1.250 ; 
                RECT 1.480 0.510 1.640 1.250 ; 
                RECT 2.580 0.510 2.740 1.250 ; 
                RECT 0.000 0.510 3.120 0.810 ; 
                RECT 0.000 0.510 3.120 0.810 ; 
        END 
    END ctrl 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.240 0.030 2.880 0.330 ; 
                RECT 0.000 0.030 3.120 0.330 ; 
                RECT 0.000 0.030 3.120 0.330 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.650 0.970 0.780 1.270 ; 
            RECT 0.650 2.140 0.780 2.740 ; 
            RECT 1.190 1.045 1.320 1.195 ; 
            RECT 1.190 2.290 1.320 2.590 ; 
            RECT 2.340 0.970 2.470 1.270 ; 
            RECT 2.340 2.140 2.470 2.740 ; 
            RECT 1.800 1.045 1.930 1.195 ; 
            RECT 1.800 2.290 1.930 2.590 ; 
    END 
END delay_cell 
END LIBRARY 


# rpair, written by glade
VERSION 5.8 ; 
MACRO rpair
    CLASS BLOCK  ;
    FOREIGN rpair 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 9.680 BY 10.280 ;
    PIN a1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.810 8.270 2.270 9.090 ; 
                RECT 4.210 8.270 4.670 9.090 ; 
                RECT 5.010 8.270 5.470 9.090 ; 
                RECT 7.410 8.270 7.870 9.090 ; 
            LAYER Metal2 ;
                RECT 1.810 8.790 7.870 9.090 ; 
        END 
    END a1 
    PIN b1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.610 8.270 3.070 9.640 ; 
                RECT 3.410 8.270 3.870 9.640 ; 
                RECT 5.810 8.270 6.270 9.640 ; 
                RECT 6.610 8.270 7.070 9.640 ; 
            LAYER Metal2 ;
                RECT 1.810 9.340 7.870 9.640 ; 
        END 
    END b1 
    PIN a2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.810 0.640 2.270 2.010 ; 
                RECT 4.210 0.640 4.670 2.010 ; 
                RECT 5.010 0.640 5.470 2.010 ; 
                RECT 7.410 0.640 7.870 2.010 ; 
            LAYER Metal2 ;
                RECT 1.810 0.640 7.870 0.940 ; 
        END 
    END a2 
    PIN b2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.610 1.190 3.070 2.010 ; 
                RECT 3.410 1.190 3.870 2.010 ; 
                RECT 5.810 1.190 6.270 2.010 ; 
                RECT 6.610 1.190 7.070 2.010 ; 
            LAYER Metal2 ;
                RECT 1.810 1.190 7.870 1.490 ; 
        END 
    END b2 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.030 0.030 9.650 0.390 ; 
                RECT 0.030 9.890 9.650 10.250 ; 
                RECT 0.030 0.390 0.390 9.890 ; 
                RECT 9.290 0.390 9.650 9.890 ; 
                RECT 1.010 0.290 1.470 2.010 ; 
                RECT 1.010 8.270 1.470 9.990 ; 
                RECT 8.210 0.290 8.670 2.010 ; 
                RECT 8.210 8.270 8.670 9.990 ; 
                RECT 0.030 0.030 9.650 0.390 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.990 2.140 1.490 8.140 ; 
            RECT 1.790 2.140 2.290 8.140 ; 
            RECT 2.590 2.140 3.090 8.140 ; 
            RECT 3.390 2.140 3.890 8.140 ; 
            RECT 4.190 2.140 4.690 8.140 ; 
            RECT 4.990 2.140 5.490 8.140 ; 
            RECT 5.790 2.140 6.290 8.140 ; 
            RECT 6.590 2.140 7.090 8.140 ; 
            RECT 7.390 2.140 7.890 8.140 ; 
            RECT 8.190 2.140 8.690 8.140 ; 
        LAYER Metal2 ;
            RECT 0.990 2.140 1.490 8.140 ; 
            RECT 1.790 2.140 2.290 8.140 ; 
            RECT 2.590 2.140 3.090 8.140 ; 
            RECT 3.390 2.140 3.890 8.140 ; 
            RECT 4.190 2.140 4.690 8.140 ; 
            RECT 4.990 2.140 5.490 8.140 ; 
            RECT 5.790 2.140 6.290 8.140 ; 
            RECT 6.590 2.140 7.090 8.140 ; 
            RECT 7.390 2.140 7.890 8.140 ; 
            RECT 8.190 2.140 8.690 8.140 ; 
        LAYER Metal3 ;
            RECT 0.990 2.140 1.490 8.140 ; 
            RECT 1.790 2.140 2.290 8.140 ; 
            RECT 2.590 2.140 3.090 8.140 ; 
            RECT 3.390 2.140 3.890 8.140 ; 
            RECT 4.190 2.140 4.690 8.140 ; 
            RECT 4.990 2.140 5.490 8.140 ; 
            RECT 5.790 2.140 6.290 8.140 ; 
            RECT 6.590 2.140 7.090 8.140 ; 
            RECT 7.390 2.140 7.890 8.140 ; 
            RECT 8.190 2.140 8.690 8.140 ; 
        LAYER Metal4 ;
            RECT 0.990 2.140 1.490 8.140 ; 
            RECT 1.790 2.140 2.290 8.140 ; 
            RECT 2.590 2.140 3.090 8.140 ; 
            RECT 3.390 2.140 3.890 8.140 ; 
            RECT 4.190 2.140 4.690 8.140 ; 
            RECT 4.990 2.140 5.490 8.140 ; 
            RECT 5.790 2.140 6.290 8.140 ; 
            RECT 6.590 2.140 7.090 8.140 ; 
            RECT 7.390 2.140 7.890 8.140 ; 
            RECT 8.190 2.140 8.690 8.140 ; 
        LAYER Metal5 ;
            RECT 0.990 2.140 1.490 8.140 ; 
            RECT 1.790 2.140 2.290 8.140 ; 
            RECT 2.590 2.140 3.090 8.140 ; 
            RECT 3.390 2.140 3.890 8.140 ; 
            RECT 4.190 2.140 4.690 8.140 ; 
            RECT 4.990 2.140 5.490 8.140 ; 
            RECT 5.790 2.140 6.290 8.140 ; 
            RECT 6.590 2.140 7.090 8.140 ; 
            RECT 7.390 2.140 7.890 8.140 ; 
            RECT 8.190 2.140 8.690 8.140 ; 
        LAYER TopMetal1 ;
            RECT 0.990 2.140 1.490 8.140 ; 
            RECT 1.790 2.140 2.290 8.140 ; 
            RECT 2.590 2.140 3.090 8.140 ; 
            RECT 3.390 2.140 3.890 8.140 ; 
            RECT 4.190 2.140 4.690 8.140 ; 
            RECT 4.990 2.140 5.490 8.140 ; 
            RECT 5.790 2.140 6.290 8.140 ; 
            RECT 6.590 2.140 7.090 8.140 ; 
            RECT 7.390 2.140 7.890 8.140 ; 
            RECT 8.190 2.140 8.690 8.140 ; 
        LAYER TopMetal2 ;
            RECT 0.990 2.140 1.490 8.140 ; 
            RECT 1.790 2.140 2.290 8.140 ; 
            RECT 2.590 2.140 3.090 8.140 ; 
            RECT 3.390 2.140 3.890 8.140 ; 
            RECT 4.190 2.140 4.690 8.140 ; 
            RECT 4.990 2.140 5.490 8.140 ; 
            RECT 5.790 2.140 6.290 8.140 ; 
            RECT 6.590 2.140 7.090 8.140 ; 
            RECT 7.390 2.140 7.890 8.140 ; 
            RECT 8.190 2.140 8.690 8.140 ; 
    END 
END rpair 
END LIBRARY 


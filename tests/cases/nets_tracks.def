VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11040 10880 ) ;
ROW ROW_0 sbl16t 920 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 sbl16t 920 5440 FS DO 20 BY 1 STEP 460 0 ;
TRACKS X 460 DO 12 STEP 920 LAYER met4 ;
TRACKS Y 460 DO 11 STEP 920 LAYER met4 ;
COMPONENTS 0 ;
END COMPONENTS
SPECIALNETS 1 ;
    - PC ( * PC ) + USE POWER
      + ROUTED met4 480 + SHAPE STRIPE ( 6900 0 ) ( 6900 10880 )
      NEW met3 340 + SHAPE STRIPE ( 920 4420 ) ( 10120 4420 )
      NEW met3 0 + SHAPE STRIPE ( 6900 4420 ) via4_5_480_340_1_1_400_400 ;
END SPECIALNETS
NETS 4 ;
    - a ( u1 A ) ( u2 Y ) + USE SIGNAL
      + ROUTED met4 ( 1380 2380 ) ( * 8500 )
      NEW met3 ( 1610 2380 ) ( 1380 * ) M3M4_PR
      NEW met2 ( 1610 1400 ) ( * 2380 ) M2M3_PR
      NEW met4 ( 3220 8500 ) ( * 9000 )
      NEW li1 ( 1610 1400 ) L1M1_PR_MR
      NEW met1 ( 1610 1400 ) M1M2_PR ;
    - b ( u3 A ) ( u4 Y ) + USE SIGNAL
      + ROUTED met4 ( 1380 9200 ) ( * 10000 0 )
      NEW met2 ( 2530 1400 ) ( * 3510 )
      NEW met3 ( 2530 3060 ) RECT ( -150 -150 150 150 ) ;
    - c ( u5 A ) ( u6 Y ) + USE SIGNAL
      + ROUTED met2 ( 4370 5600 ) ( * 6170 ) ;
    - d ( PIN d ) ( u7 A ) + USE SIGNAL
      + ROUTED met2 ( 460 2000 ) ( * 5000 ) ;
END NETS
END DESIGN

  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.730 0.960 5.930 ;
    END
  END X

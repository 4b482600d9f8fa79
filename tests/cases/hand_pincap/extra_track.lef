  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.690 0.960 6.890 ;
    END
  END X

* DAC bits of the ideal loop for the chain's input, written by make_trtol_bits.py
vbit bits 0 pwl(0 {vddd}
+ 187.5n {vddd} 187.7n 0
+ 387.5n 0 387.7n {vddd}
+ 487.5n {vddd} 487.7n 0
+ 637.5n 0 637.7n {vddd}
+ 687.5n {vddd} 687.7n 0
+ 737.5n 0 737.7n {vddd}
+ 887.5n {vddd} 887.7n 0
+ 937.5n 0 937.7n {vddd}
+ 987.5n {vddd} 987.7n 0
+ 1037.5n 0 1037.7n {vddd}
+ 1087.5n {vddd} 1087.7n 0
+ 1137.5n 0 1137.7n {vddd}
+ 1187.5n {vddd} 1187.7n 0
+ 1237.5n 0 1237.7n {vddd}
+ 1287.5n {vddd} 1287.7n 0
+ 1387.5n 0 1387.7n {vddd}
+ 1487.5n {vddd} 1487.7n 0
+ 1537.5n 0 1537.7n {vddd}
+ 1637.5n {vddd} 1637.7n 0
+ 1687.5n 0 1687.7n {vddd}
+ 1737.5n {vddd} 1737.7n 0
+ 1787.5n 0 1787.7n {vddd}
+ 1837.5n {vddd} 1837.7n 0
+ 1987.5n 0 1987.7n {vddd}
+ 2237.5n {vddd} 2237.7n 0
+ 2387.5n 0 2387.7n {vddd}
+ 2637.5n {vddd} 2637.7n 0
+ 2937.5n 0 2937.7n {vddd}
+ 3087.5n {vddd} 3087.7n 0
+ 3187.5n 0 3187.7n {vddd}
+ 3237.5n {vddd} 3237.7n 0
+ 3287.5n 0 3287.7n {vddd}
+ 3387.5n {vddd} 3387.7n 0
+ 3537.5n 0 3537.7n {vddd}
+ 3687.5n {vddd} 3687.7n 0
+ 3787.5n 0 3787.7n {vddd}
+ 3837.5n {vddd} 3837.7n 0
+ 3937.5n 0 3937.7n {vddd}
+ 3987.5n {vddd} 3987.7n 0
+ 4087.5n 0 4087.7n {vddd}
+ 4287.5n {vddd} 4287.7n 0
+ 4337.5n 0 4337.7n {vddd}
+ 4387.5n {vddd} 4387.7n 0
+ 4737.5n 0 4737.7n {vddd}
+ 4837.5n {vddd} 4837.7n 0
+ 4887.5n 0 4887.7n {vddd}
+ 4937.5n {vddd} 4937.7n 0
+ 4987.5n 0 4987.7n {vddd}
+ 5037.5n {vddd} 5037.7n 0
+ 5087.5n 0 5087.7n {vddd}
+ 5237.5n {vddd} 5237.7n 0
+ 5287.5n 0 5287.7n {vddd}
+ 5337.5n {vddd} 5337.7n 0
+ 5387.5n 0 5387.7n {vddd}
+ 5437.5n {vddd} 5437.7n 0)
vbitb bitbs 0 pwl(0 0
+ 187.5n 0 187.7n {vddd}
+ 387.5n {vddd} 387.7n 0
+ 487.5n 0 487.7n {vddd}
+ 637.5n {vddd} 637.7n 0
+ 687.5n 0 687.7n {vddd}
+ 737.5n {vddd} 737.7n 0
+ 887.5n 0 887.7n {vddd}
+ 937.5n {vddd} 937.7n 0
+ 987.5n 0 987.7n {vddd}
+ 1037.5n {vddd} 1037.7n 0
+ 1087.5n 0 1087.7n {vddd}
+ 1137.5n {vddd} 1137.7n 0
+ 1187.5n 0 1187.7n {vddd}
+ 1237.5n {vddd} 1237.7n 0
+ 1287.5n 0 1287.7n {vddd}
+ 1387.5n {vddd} 1387.7n 0
+ 1487.5n 0 1487.7n {vddd}
+ 1537.5n {vddd} 1537.7n 0
+ 1637.5n 0 1637.7n {vddd}
+ 1687.5n {vddd} 1687.7n 0
+ 1737.5n 0 1737.7n {vddd}
+ 1787.5n {vddd} 1787.7n 0
+ 1837.5n 0 1837.7n {vddd}
+ 1987.5n {vddd} 1987.7n 0
+ 2237.5n 0 2237.7n {vddd}
+ 2387.5n {vddd} 2387.7n 0
+ 2637.5n 0 2637.7n {vddd}
+ 2937.5n {vddd} 2937.7n 0
+ 3087.5n 0 3087.7n {vddd}
+ 3187.5n {vddd} 3187.7n 0
+ 3237.5n 0 3237.7n {vddd}
+ 3287.5n {vddd} 3287.7n 0
+ 3387.5n 0 3387.7n {vddd}
+ 3537.5n {vddd} 3537.7n 0
+ 3687.5n 0 3687.7n {vddd}
+ 3787.5n {vddd} 3787.7n 0
+ 3837.5n 0 3837.7n {vddd}
+ 3937.5n {vddd} 3937.7n 0
+ 3987.5n 0 3987.7n {vddd}
+ 4087.5n {vddd} 4087.7n 0
+ 4287.5n 0 4287.7n {vddd}
+ 4337.5n {vddd} 4337.7n 0
+ 4387.5n 0 4387.7n {vddd}
+ 4737.5n {vddd} 4737.7n 0
+ 4837.5n 0 4837.7n {vddd}
+ 4887.5n {vddd} 4887.7n 0
+ 4937.5n 0 4937.7n {vddd}
+ 4987.5n {vddd} 4987.7n 0
+ 5037.5n 0 5037.7n {vddd}
+ 5087.5n {vddd} 5087.7n 0
+ 5237.5n 0 5237.7n {vddd}
+ 5287.5n {vddd} 5287.7n 0
+ 5337.5n 0 5337.7n {vddd}
+ 5387.5n {vddd} 5387.7n 0
+ 5437.5n 0 5437.7n {vddd})

SIECAR pattern, a stand-in deck for the datasheet tests
Vdata data_src 0 PWL(0 0 4e-06 0 4.001e-06 1.8 5.40351e-06 1.8 5.40451e-06 0 6.80702e-06 0 6.80802e-06 1.8 7.15789e-06 1.8 7.15889e-06 0 7.50877e-06 0 7.50977e-06 1.8 7.85965e-06 1.8 7.86065e-06 0 8.5614e-06 0 8.5624e-06 1.8 9.26316e-06 1.8 9.26416e-06 0)
.tran 1n 9.68421e-06
.end

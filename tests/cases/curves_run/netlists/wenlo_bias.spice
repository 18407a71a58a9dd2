* wenlo_bias, extracted

* wenlo_pd, extracted

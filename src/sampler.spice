* sampler

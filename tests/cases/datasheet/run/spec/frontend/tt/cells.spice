* The cells of bench frontend
* sampler
* follower

* The cells of bench mdc
* sampler
* strongarm_core, extracted by Magic

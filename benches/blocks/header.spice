* corner header placeholder
* hacklet.block writes each corner's header.spice into its run folder, which ngspice reads ahead of
* this file. Under signoff this empty file stands in, because signoff supplies the models, the
* temperature and the parameters itself.

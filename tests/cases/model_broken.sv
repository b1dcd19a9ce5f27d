// Model source that does not parse

module gostrel_model_broken;
    real value
endmodule

#include "logic.hpp"

#include "Vmikal_top.h"
#include "verilated.h"

namespace mikal {

struct Logic::Verilated {
    VerilatedContext context;
    Vmikal_top top{&context, "mikal_top"};
};

Logic::Logic() : verilated_(std::make_unique<Verilated>()) {
    evaluate(LogicInputs{});
}

Logic::~Logic() {
    verilated_->top.final();
}

const LogicOutputs& Logic::evaluate(const LogicInputs& inputs) {
    Vmikal_top& top = verilated_->top;
    top.pclk = inputs.pclk;
    top.presetn = inputs.presetn;
    top.psel = inputs.psel;
    top.penable = inputs.penable;
    top.pwrite = inputs.pwrite;
    top.paddr = inputs.paddr;
    top.pwdata = inputs.pwdata;
    top.ref_clk = inputs.ref_clk;
    top.pha = inputs.pha;
    top.phb = inputs.phb;
    top.late = inputs.late;
    top.eval();

    outputs_.prdata = top.prdata;
    outputs_.pready = top.pready;
    outputs_.pslverr = top.pslverr;
    outputs_.p = top.p;
    outputs_.swap = top.swap;
    outputs_.sel = top.sel;
    outputs_.band = top.band;
    outputs_.trim = top.trim;
    outputs_.bias_en = top.bias_en;
    outputs_.vrsel0 = top.vrsel0;
    outputs_.vrsel1 = top.vrsel1;
    outputs_.mute = top.mute;
    outputs_.div_rst = top.div_rst;
    outputs_.filter_rst = top.filter_rst;
    outputs_.hold = top.hold;
    outputs_.lp = top.lp;
    outputs_.park = top.park;
    outputs_.oe = top.oe;
    return outputs_;
}

}  // namespace mikal

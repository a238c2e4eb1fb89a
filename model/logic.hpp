// The Verilated mikal_top, behind a plain interface.
#pragma once

#include <cstdint>
#include <memory>

namespace mikal {

struct LogicInputs {
    bool pclk = false;
    bool presetn = false;
    bool psel = false;
    bool penable = false;
    bool pwrite = false;
    std::uint8_t paddr = 0;
    std::uint32_t pwdata = 0;
    bool ref_clk = false;
    bool pha = false;
    bool phb = false;
    bool late = false;
};

struct LogicOutputs {
    std::uint32_t prdata = 0;
    bool pready = false;
    bool pslverr = false;
    int p = 0;
    bool swap = false;
    std::uint16_t sel = 0;
    int band = 0;
    int trim = 0;
    bool bias_en = false;
    bool vrsel0 = false;
    bool vrsel1 = false;
    bool mute = false;
    bool div_rst = false;
    bool filter_rst = false;
    bool hold = false;
    bool lp = false;
    bool park = false;
    bool oe = false;
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    // applies every input, evaluates, and returns the outputs
    const LogicOutputs& evaluate(const LogicInputs& inputs);
    const LogicOutputs& outputs() const { return outputs_; }

private:
    struct Verilated;
    std::unique_ptr<Verilated> verilated_;
    LogicOutputs outputs_;
};

}  // namespace mikal

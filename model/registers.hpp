// Register map of mikal_top, as the logic's own description gives it.
#pragma once

#include <cstdint>

namespace mikal::registers {

constexpr std::uint8_t ctrl = 0x00;
constexpr std::uint8_t div = 0x04;
constexpr std::uint8_t band = 0x08;
constexpr std::uint8_t trim = 0x0c;
constexpr std::uint8_t status = 0x10;
constexpr std::uint8_t measure = 0x14;

// CTRL bits
constexpr std::uint32_t enable = 1u << 0;
constexpr std::uint32_t standby = 1u << 1;
constexpr std::uint32_t dac_en = 1u << 2;
constexpr std::uint32_t swap_en = 1u << 3;
constexpr std::uint32_t dwa_en = 1u << 4;
constexpr std::uint32_t band_force = 1u << 5;
constexpr std::uint32_t trim_force = 1u << 6;

// STATUS fields
struct Status {
    int state;
    bool lock;
    bool lost;
    bool cal_fail;
    int band;
    int trim;
    int loss_count;
};

inline Status decode_status(std::uint32_t word) {
    return Status{static_cast<int>(word & 0xf),
                  ((word >> 4) & 1) != 0,
                  ((word >> 5) & 1) != 0,
                  ((word >> 6) & 1) != 0,
                  static_cast<int>((word >> 8) & 0x1f),
                  static_cast<int>((word >> 16) & 0x1f),
                  static_cast<int>((word >> 24) & 0xff)};
}

// sequencer states
constexpr int state_off = 0;
constexpr int state_bias = 1;
constexpr int state_search = 2;
constexpr int state_trim = 3;
constexpr int state_close = 4;
constexpr int state_run = 5;
constexpr int state_enter = 6;
constexpr int state_standby = 7;
constexpr int state_wake = 8;
constexpr int state_fail = 9;

// DIV word of a division ratio, nint in 20:16 and the fraction in 15:0
inline std::uint32_t div_word(int nint, int frac) {
    return (static_cast<std::uint32_t>(nint) << 16) | static_cast<std::uint32_t>(frac);
}

}  // namespace mikal::registers
